import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from tuprise import model_bench, raw

CASES = Path(__file__).parent / "cases"


def plot(columns, name="Transient Analysis"):
    names = list(columns)
    return raw.Plot("* synthetic case", name, names, np.column_stack([np.asarray(columns[key]) for key in names]))


def test_failed_run_is_found_in_the_log():
    errors = model_bench.log_errors((CASES / "model_failed.log").read_text())
    assert any("Timestep too small" in line for line in errors)
    assert any("aborted" in line for line in errors)
    assert any("no such vector" in line for line in errors)


def test_clean_log_with_expected_warnings():
    assert model_bench.log_errors((CASES / "model_clean.log").read_text()) == []


def test_supply_from_the_header():
    assert model_bench.header_supply((CASES / "model_header.spice").read_text()) == pytest.approx(3.6)
    assert model_bench.header_supply("* tt\n.temp 27\n.param vddio=3.0\n") is None


def test_corner_refuses_a_supply_that_the_header_contradicts(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "fast_cold", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3",
               "SIGNOFF_HEADER": str(CASES / "model_header.spice"), "SIGNOFF_NETLIST": str(netlist)}
    with pytest.raises(model_bench.BenchError, match="3.6"):
        model_bench.Corner(environ)
    assert model_bench.Corner(environ | {"SIGNOFF_VDD": "3.6"}).declares_supply
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_NETLIST"):
        model_bench.Corner({key: value for key, value in environ.items() if key != "SIGNOFF_NETLIST"})


def test_deck_puts_header_and_netlist_before_the_circuit():
    template = CASES / "model_template.sp"
    lines = model_bench.deck_text(template, "/run/header.spice", "/run/cells.spice", 3.3).split("\n")
    assert lines[:4] == ["* Tuprise model bench test deck", ".include /run/header.spice", ".include /run/cells.spice",
                         ".param vdd=3.3"]
    assert lines[4] == f".include {(template.parent.parent / 'circuit' / 'modulator.sp').resolve()}"
    assert lines[5] == f".include {(template.parent / 'board.sp').resolve()}"
    assert lines[6] == ".include /absolute/settled.sp"
    assert ".param vdd" not in model_bench.deck_text(template, "/h", "/n")


def values():
    return {name: 1.0 + index for index, (name, _, _) in enumerate(model_bench.PARAMETERS)} | {"ota_unity": 1.885e8}


def test_parameter_file():
    text = model_bench.parameter_text(values(), "slow_hot", "85")
    lines = text.strip().split("\n")
    assert lines[0].startswith("# ") and "slow_hot" in lines[0]
    found = dict(line.split() for line in lines[1:])
    assert list(found) == [name for name, _, _ in model_bench.PARAMETERS]
    assert float(found["ota_unity"]) == 1.885e8
    assert float(found["supply"]) == 1.0


def test_parameter_file_refuses_a_missing_or_bad_value():
    missing = values()
    del missing["clamp_drop"]
    with pytest.raises(model_bench.BenchError, match="clamp_drop"):
        model_bench.parameter_text(missing, "tt")
    with pytest.raises(model_bench.BenchError, match="pair_ratio"):
        model_bench.parameter_text(values() | {"pair_ratio": math.nan}, "tt")


def test_two_tone_envelope():
    time = np.array([0, 0.25e-6, 0.5e-6, 1e-6, 1.5e-6])
    expected = [2.2, 0.6 + 1.6 * math.cos(math.pi / 4), 0.6, 2.2, 0.6]
    assert model_bench.two_tone(time) == pytest.approx(expected, abs=1e-12)
    assert model_bench.two_tone(np.linspace(0, 3e-6, 3001)).min() >= 0.6 - 1e-12


def test_model_output_is_read_by_column():
    run = model_bench.read_model_output(CASES / "model_output.csv")
    assert list(run) == model_bench.MODEL_COLUMNS
    assert run["time"][-1] == pytest.approx(1.5e-10)
    assert run["control"][2] == pytest.approx(0.271)


def test_model_output_with_other_columns_or_backward_time_fails(tmp_path):
    text = (CASES / "model_output.csv").read_text()
    (tmp_path / "columns.csv").write_text(text.replace("control", "vc"))
    with pytest.raises(model_bench.BenchError, match="columns"):
        model_bench.read_model_output(tmp_path / "columns.csv")
    lines = text.strip().split("\n")
    (tmp_path / "backward.csv").write_text("\n".join(lines[:2] + lines[3:4] + lines[2:3]) + "\n")
    with pytest.raises(model_bench.BenchError, match="time"):
        model_bench.read_model_output(tmp_path / "backward.csv")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_model_output(tmp_path / "missing.csv")


def test_model_rise_and_two_tone_error():
    # A first-order rise of 15 ns after the edge, with a triangle ripple that a period's average removes.
    tau, at, high = 15e-9, model_bench.STEP_AT, model_bench.STEP_HIGH
    time = np.arange(0, model_bench.STEP_STOP + 1e-12, 0.05e-9)

    def settled(t):
        return np.where(t < at, 0.6, high - 1.6 * np.exp(-np.maximum(t - at, 0) / tau))

    phase = (time / model_bench.PERIOD) % 1.0
    output = settled(time) + 0.01 * (np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5)
    found = model_bench.rise(time, output, at, model_bench.STEP_STOP, high)

    def averaged(t):
        return quad(lambda u: float(settled(np.array(u))), t - model_bench.PERIOD, t, points=[at])[0] / model_bench.PERIOD

    first = brentq(lambda t: averaged(t) - 0.76, at, at + 100e-9)
    last = brentq(lambda t: averaged(t) - 2.04, first, at + 200e-9)
    assert found == pytest.approx(last - first, abs=0.05e-9)

    time = np.arange(0, 3e-6 + 1e-12, 0.1e-9)
    run = {"time": time, "output": model_bench.two_tone(time) + 0.03 * np.sin(2 * np.pi * 50e6 * time)}
    assert model_bench.two_tone_rms(run) == pytest.approx(0.03 / math.sqrt(2), rel=1e-3)
    with pytest.raises(model_bench.BenchError, match="window"):
        model_bench.two_tone_rms({"time": time[time < 2e-6], "output": run["output"][time < 2e-6]})


def test_envelope_check():
    time = np.linspace(0, 0.6e-6, 1201)
    model_bench.check_envelope({"time": time, "envelope": model_bench.step_envelope(time)},
                               model_bench.step_envelope, "step")
    with pytest.raises(model_bench.BenchError, match="departs"):
        model_bench.check_envelope({"time": time, "envelope": model_bench.step_envelope(time - 10e-9)},
                                   model_bench.step_envelope, "step")


def test_comparator_ratio_and_delays():
    # The PWM edge comes 1.2 ns after the rising ramp crosses VC + 0.55 (FF - FD), and 0.8 ns after the reset does.
    ratio, delay, reset_delay, control, reference, top = 0.55, 1.2e-9, 0.8e-9, 0.3, 0.57, 0.756
    time = np.arange(0, 62e-9 + 1e-13, 0.01e-9)
    edges = [0, 20e-9, 40e-9, 60e-9]
    points = [(0, 0), (1.69e-9, 0)]
    for edge in edges[1:]:
        points += [(edge + 0.32e-9, top), (edge + 0.62e-9, 0), (edge + 1.69e-9, 0)]
    ramp = np.interp(time, *zip(*points))
    feedforward = np.where(time < 38.5e-9, 0.24, 0.88)
    threshold = control + ratio * (feedforward - reference)
    start = np.floor(time / 20e-9) * 20e-9
    slope = top / 18.63e-9
    crossed = start + 1.69e-9 + threshold / slope
    fallen = start + 0.32e-9 + (1 - threshold / top) * 0.3e-9
    pwm = np.where((time >= fallen + reset_delay) & (time < crossed + delay), 3.3, 0.0)
    found = model_bench.comparator(plot({"time": time, "v(ramp)": ramp, "v(pwm)": pwm, "v(vc)": control + 0 * time,
                                         "v(ff)": feedforward, "v(fd)": reference + 0 * time,
                                         "v(vdda)": 3.3 + 0 * time}))
    assert found["pair_ratio"] == pytest.approx(ratio, rel=2e-3)
    assert found["comparator_delay"] == pytest.approx(delay, abs=0.02e-9)
    assert found["comparator_delay_reset"] == pytest.approx(reset_delay, abs=0.02e-9)
    assert found["derivative_reference"] == pytest.approx(reference)


def test_bang_bang_trip_sequence():
    time = np.arange(0, 1550e-9 + 1e-12, 0.5e-9)
    difference = np.interp(time, [0, 20e-9, 540e-9, 550e-9, 570e-9, 580e-9, 820e-9, 830e-9, 1230e-9, 1240e-9, 1550e-9],
                           [0.02, 0.02, 0.15, 0.02, 0.02, 0.12, 0.36, 0.12, 0.02, 0.16, 0.16])
    # on at 85 mV, lifted to 245 mV for 300 ns after each turn-off, off at 60 mV
    on, state, lift_until = np.zeros_like(time), False, -1.0
    for index, (moment, value) in enumerate(zip(time, difference)):
        trip = 0.245 if moment < lift_until else 0.085
        if not state and value > trip:
            state = True
        elif state and value < 0.060:
            state, lift_until = False, moment + 300e-9
        on[index] = 3.3 if state else 0.0
    transient = plot({"time": time, "v(env)": 1.4 + 0 * time, "v(fb)": 1.4 - difference, "v(vdda)": 3.3 + 0 * time,
                      "v(xbangbang.on)": on})
    found = model_bench.bangbang_trip(transient, {"hold_test_at": 1240e-9, "hold_test": 0.16})
    for name, level, rate, within in (("on", 0.085, 0.25e6, 0.5e-3), ("off", 0.060, -0.25e6, 0.5e-3),
                                      ("lifted", 0.245, 1e6, 1.5e-3)):
        assert found[name][0] == pytest.approx(level, abs=within)
        assert found[name][1] == pytest.approx(rate, rel=1e-3)
    assert found["hold"] == pytest.approx(300e-9, abs=1e-9)
    with pytest.raises(model_bench.BenchError, match="on, off, on"):
        model_bench.bangbang_trip(plot({"time": time, "v(env)": 1.4 + 0 * time, "v(fb)": 1.4 - difference,
                                        "v(vdda)": 3.3 + 0 * time, "v(xbangbang.on)": 0 * time}), {})


def test_bang_bang_thresholds_taken_back_by_the_lag():
    # The comparator decides 17 ns after ENV less FB crosses 85 mV and 15 ns after it falls through 58 mV, and the
    # array's current follows each decision by 1 ns. The trip deck's slow sweeps then read the lagged points.
    offset, release, lag_on, lag_off, switch, lift, hold = 0.085, 0.058, 17e-9, 15e-9, 1e-9, 0.195, 340e-9
    trip = {"on": (offset + 0.25e6 * lag_on, 0.25e6), "off": (release - 0.25e6 * lag_off, -0.25e6),
            "lifted": (offset + lift + 1e6 * lag_on, 1e6), "hold": hold}
    time = np.arange(0, 300e-9 + 1e-13, 0.02e-9)
    difference = np.interp(time, [0, 2e-9, 22e-9, 160e-9, 300e-9], [0, 0, 1.6, -0.1, -0.1])
    decided_on = np.interp(offset, difference[time < 22e-9], time[time < 22e-9]) + lag_on
    falling = time > 22e-9
    decided_off = np.interp(release, difference[falling][::-1], time[falling][::-1]) + lag_off
    on = np.where((time >= decided_on) & (time < decided_off), 3.3, 0.0)
    current = 0.096 * (np.clip((time - decided_on - 0.5e-9) / 1e-9, 0, 1)
                       - np.clip((time - decided_off - 0.5e-9) / 1e-9, 0, 1))
    transient = plot({"time": time, "v(env)": 2.2 + 0 * time, "v(fb)": 2.2 - difference, "v(vdda)": 3.3 + 0 * time,
                      "v(xbangbang.on)": on, "i(vsense)": current})
    found, delays = model_bench.bangbang(trip, transient)
    assert found["bangbang_offset"] == pytest.approx(offset, abs=0.1e-3)
    assert found["bangbang_hysteresis"] == pytest.approx(offset - release, abs=0.2e-3)
    assert found["bangbang_hold_lift"] == pytest.approx(lift, abs=0.2e-3)
    assert found["bangbang_current"] == pytest.approx(0.096)
    assert delays["bangbang_delay_on"] == pytest.approx(lag_on + switch, abs=0.1e-9)
    assert delays["bangbang_delay_off"] == pytest.approx(lag_off + switch, abs=0.1e-9)
    assert found["bangbang_delay"] == pytest.approx(17e-9, abs=0.1e-9)
    assert found["bangbang_hold_off"] == pytest.approx(hold + lag_off + switch - 2 * 17e-9, abs=0.2e-9)


def test_devices_scales_and_clamp():
    operating = plot({"v(lx)": [-0.34], "v(resistor_top)": [1.0], "i(vresistor)": [-1.0 / 97.0e3]}, "Operating Point")
    frequency, capacitance = 1e6, 3.9e-12
    alternating = plot({"frequency": [frequency + 0j], "v(capacitor_top)": [1 + 0j],
                        "i(vcapacitor)": [-2j * math.pi * frequency * capacitance]}, "AC Analysis")
    found = model_bench.devices(operating, alternating)
    assert found["resistor_scale"] == pytest.approx(97.0e3 / model_bench.RESISTOR_AT_TT)
    assert found["capacitor_scale"] == pytest.approx(3.9e-12 / model_bench.CAPACITOR_AT_TT)
    assert found["clamp_drop"] == pytest.approx(0.34)
