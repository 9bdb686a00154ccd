import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tuprise import bandwidth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BINARY = ROOT / "build" / "model" / "modulator"
STEP = 50e-12


def synthetic(frequency, output, stop=None):
    time = np.arange(0, (stop or bandwidth.run_stop(frequency)) + STEP / 2, STEP)
    envelope = bandwidth.sine(time, frequency)
    return {"time": time, "env_pin": envelope, "output": output(time, envelope)}


def ripple(time):
    """A 50 MHz triangle of 40 mV peak to peak, which a switching period's average removes."""
    phase = (time / bandwidth.PERIOD) % 1
    return 0.04 * (np.abs(2 * phase - 1) - 0.5)


def test_lag_gives_its_known_error():
    frequency, lag = 1e6, 10e-9
    run = synthetic(frequency, lambda time, envelope: bandwidth.sine(time - lag, frequency) + ripple(time))
    averaging = math.sin(math.pi * frequency * bandwidth.PERIOD) / (math.pi * frequency * bandwidth.PERIOD)
    expected = 2 * 0.7 * math.sin(math.pi * frequency * lag) * averaging
    found = bandwidth.errors(run, frequency)
    assert found["first"] == pytest.approx(expected, rel=5e-3)
    assert found["every"] == pytest.approx(expected, rel=5e-3)


def bump(at):
    return lambda time, envelope: envelope + 0.3 * (np.abs(time - at) < 50e-9)


def test_settling_period_is_not_measured():
    frequency = 2e6
    found = bandwidth.errors(synthetic(frequency, bump(0.5 / frequency)), frequency)
    assert found["first"] < 1e-3
    assert found["every"] < 1e-3


def test_first_period_and_every_period():
    frequency = 2e6
    first = bandwidth.errors(synthetic(frequency, bump(1.5 / frequency)), frequency)
    later = bandwidth.errors(synthetic(frequency, bump(3.5 / frequency)), frequency)
    assert first["first"] == pytest.approx(0.3, rel=1e-3)
    assert first["every"] == pytest.approx(0.3, rel=1e-3)
    assert later["first"] < 1e-3
    assert later["every"] == pytest.approx(0.3, rel=1e-3)


def test_measured_periods():
    assert [bandwidth.periods(frequency) for frequency in (0.5e6, 1e6, 5e6)] == [3, 4, 20]
    assert bandwidth.run_stop(1e6) == pytest.approx(5e-6 + bandwidth.PERIOD)


def test_envelope_runs_from_the_low_level_to_the_high_one():
    frequency = 2e6
    time = np.array([0, 0.25, 0.5, 1]) / frequency
    assert bandwidth.sine(time, frequency) == pytest.approx([0.8, 1.5, 2.2, 0.8])


def test_envelope_file_covers_the_run(tmp_path):
    frequency = 5e6
    path = tmp_path / "envelope.csv"
    bandwidth.write_envelope(path, frequency)
    lines = path.read_text().split("\n")
    assert lines[0] == "time,envelope"
    pairs = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line])
    assert pairs[0] == pytest.approx([0, 0.8])
    assert pairs[:, 1].max() == pytest.approx(2.2, abs=1e-6)
    assert pairs[-1, 0] >= bandwidth.run_stop(frequency) - 1e-12


@pytest.mark.parametrize("stop", [1.9e-6, 4.9e-6])
def test_run_that_stops_before_the_measured_periods_end_fails(stop):
    frequency = 1e6
    run = synthetic(frequency, lambda time, envelope: envelope, stop=stop)
    with pytest.raises(bandwidth.BandwidthError, match="stops"):
        bandwidth.errors(run, frequency)


@pytest.mark.parametrize("order", [1, -1])
def test_highest_tracked_frequency(order):
    errors = {0.5e6: 0.04, 1e6: 0.07, 2e6: 0.09, 3e6: 0.13, 4e6: 0.095, 5e6: 0.2}
    ordered = dict(list(errors.items())[::order])
    assert bandwidth.highest_tracked(ordered) == 2e6
    assert bandwidth.highest_tracked({1e6: 0.12, 0.5e6: 0.05}) == 0.5e6
    assert bandwidth.highest_tracked({0.5e6: 0.11, 1e6: 0.09}) is None


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time,output,switch_node\n0,1,2\n1e-9,1,2\n", "env_pin"),
    ("time,output,env_pin\n0,1,1\n1e-9,x,1\n", "not numbers"),
    ("time,output,env_pin\n0,1,1\n1e-9,1\n", "wrong length"),
    ("time,output,env_pin\n0,1,1\n", "fewer than two"),
    ("time,output,env_pin\n1e-9,1,1\n0,1,1\n", "increase"),
    ("time,output,env_pin\n0,1,1\n1e-9,nan,1\n", "finite"),
])
def test_garbled_model_output_fails(tmp_path, text, message):
    with pytest.raises(bandwidth.BandwidthError, match=message):
        bandwidth.read_run(write(tmp_path / "run.csv", text))


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(bandwidth.BandwidthError, match="run.csv"):
        bandwidth.read_run(tmp_path / "run.csv")


def test_transistor_figure_from_the_values_table(tmp_path):
    values = CASES / "bandwidth_values.csv"
    assert bandwidth.reference(values, "tt") == (pytest.approx(0.0746), None)
    assert bandwidth.reference(values, "slow_hot") == (pytest.approx(0.0902), None)
    value, reason = bandwidth.reference(values, "fast_cold")
    assert value is None and "fast_cold" in reason
    value, reason = bandwidth.reference(tmp_path / "values.csv", "tt")
    assert value is None and "no sign-off run" in reason


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ntracking,tt,seventy,mV,schematic\n",
    "row,where,value,unit,netlist\ntracking,tt,,mV,schematic\n",
    "row,value\ntracking,74.6\n",
    "row,where,value,unit,netlist\ntracking\n",
])
def test_garbled_values_table_fails(tmp_path, text):
    with pytest.raises(bandwidth.BandwidthError, match="values"):
        bandwidth.reference(write(tmp_path / "values.csv", text), "tt")


def test_model_runs_a_sine_through_its_command_line(tmp_path):
    built = subprocess.run(["make", "-C", str(ROOT), "model-binary"], capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stderr[-2000:]
    errors = bandwidth.sweep(BINARY, ROOT / "model" / "typical.params", tmp_path, frequencies=(5e6,))
    assert 0.02 < errors[5e6]["first"] <= errors[5e6]["every"] < 1.0
    with pytest.raises(bandwidth.BandwidthError, match="no parameter file"):
        bandwidth.sweep(BINARY, tmp_path / "missing.params", tmp_path, frequencies=(5e6,))
