import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from .rawfiles import write_binary

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def post(folder, bench="steady"):
    return subprocess.run([sys.executable, "-m", "tuprise.post", bench, "--folder", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "3.3"})


def steady_folder(folder, data):
    time = np.linspace(0, 0.8e-6, 40001)
    phase = (time / 20e-9) % 1.0
    output = data["dc"] + data["ripple"] * (np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5)
    flat = np.ones_like(time)
    write_binary(folder / "steady.raw", {
        "time": time, "v(out)": output, "v(env)": data["envelope"] * flat, "v(lx)": 1.65 * flat,
        "v(vddp)": data["vdd"] * flat, "v(vssp)": 0 * flat, "v(xchip.gp)": data["vdd"] * flat, "v(xchip.gn)": 0 * flat,
        "i(vcontrol)": data["control_a"] * flat, "i(vpower)": data["power_a"] * flat})
    (folder / "run.sp").write_text(f"* steady\n.param envelope={data['envelope']} measure_start={data['measure_start']}"
                                   f" measure_stop={data['measure_stop']}\n")


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().split("\n"))}


def test_steady_figures(tmp_path):
    data = json.loads((CASES / "steady_run.json").read_text())
    steady_folder(tmp_path, data)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["efficiency_pct"] == pytest.approx(data["efficiency_pct"], abs=0.01)
    assert found["error_mv"] == pytest.approx(data["error_mv"], abs=0.01)
    assert found["ripple_mv"] == pytest.approx(1e3 * data["ripple"], rel=1e-3)
    assert found["control_ua"] == pytest.approx(data["control_ua"], rel=1e-6)


def test_missing_raw_file_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert "steady.raw" in done.stderr
    assert done.stdout == ""


def test_truncated_raw_file_fails(tmp_path):
    data = json.loads((CASES / "steady_run.json").read_text())
    steady_folder(tmp_path, data)
    raw = tmp_path / "steady.raw"
    raw.write_bytes(raw.read_bytes()[:-5000])
    done = post(tmp_path)
    assert done.returncode != 0
    assert "points announced" in done.stderr


def test_window_outside_the_run_fails(tmp_path):
    data = json.loads((CASES / "steady_run.json").read_text()) | {"measure_stop": 2e-6}
    steady_folder(tmp_path, data)
    done = post(tmp_path)
    assert done.returncode != 0
    assert "window" in done.stderr


def tail_response(data, time):
    """The step's output and its average over the 20 ns period that ends at each time (exact for t - 20 ns >= step)."""
    low, high, at = data["envelope_low"], data["envelope_high"], data["step_at"]
    parts = [(high - low - data["tail_v"], data["fast_s"]), (data["tail_v"], data["tail_s"])]
    elapsed = np.maximum(time - at, 0.0)
    output = high - sum(size * np.exp(-elapsed / tau) for size, tau in parts)
    output = np.where(time < at, low, output)
    averaged = high - sum(size * np.exp(-elapsed / tau) * tau / 20e-9 * (math.exp(20e-9 / tau) - 1) for size, tau in parts)
    return output, averaged


def stability_folder(folder, data, after):
    stop = data["step_at"] + after
    time = np.linspace(0, stop, int(round(stop / 0.05e-9)) + 1)
    output, _ = tail_response(data, time)
    phase = (time / 20e-9) % 1.0
    output = output + data["ripple_v"] * (np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5)
    flat = np.ones_like(time)
    write_binary(folder / "stability.raw", {
        "time": time, "v(out)": output, "v(env)": data["envelope_high"] * flat, "v(lx)": 1.65 * flat,
        "v(vddp)": 3.3 * flat, "v(vssp)": 0 * flat, "v(xchip.gp)": 3.3 * flat, "v(xchip.gn)": 0 * flat})
    (folder / "run.sp").write_text(f"* stability\n.param envelope_low={data['envelope_low']} "
                                   f"envelope_high={data['envelope_high']} step_at={data['step_at']} "
                                   f"measure_stop={stop}\n")
    return stop


def test_settling_with_a_slow_tail(tmp_path):
    data = json.loads((CASES / "settling_tail.json").read_text())
    stop = stability_folder(tmp_path, data, data["after_s"])
    done = post(tmp_path, "stability")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # The sliding average of an exponential tail is an exponential of the same time constant, so the settled level
    # is 1.9 V and the figure is the last exit from 1 % of the step around it, near 690 ns.
    band = 0.01 * (data["envelope_high"] - data["envelope_low"])
    crossing = brentq(lambda t: tail_response(data, np.array([t]))[1][0] - (data["envelope_high"] - band),
                      data["step_at"] + 30e-9, stop)
    assert found["settle_ns"] == pytest.approx(1e9 * (crossing - data["step_at"]), abs=2.0)
    assert found["settle_ns"] > data["settling_fast_ns"]


def test_settling_in_a_short_run_fails(tmp_path):
    data = json.loads((CASES / "settling_tail.json").read_text())
    stability_folder(tmp_path, data, data["short_after_s"])
    done = post(tmp_path, "stability")
    assert done.returncode != 0
    assert "after the step" in done.stderr
    assert done.stdout == ""


def test_settling_still_moving_at_the_end_fails(tmp_path):
    data = json.loads((CASES / "settling_tail.json").read_text()) | {"tail_v": 0.1, "tail_s": 2e-6}
    stability_folder(tmp_path, data, data["after_s"])
    done = post(tmp_path, "stability")
    assert done.returncode != 0
    assert "not settled" in done.stderr


def step_folder(folder, data):
    stop = data["measure_stop"]
    time = np.linspace(0, stop, int(round(stop / 0.02e-9)) + 1)
    period = 20e-9
    phase = (time / period) % 1.0
    triangle = np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5
    low, high = data["envelope_low"], data["envelope_high"]
    at, fall, again = data["step_at"], data["fall_at"], data["second_step_at"]
    is_high = ((time >= at) & (time < fall)) | (time >= again)
    # The output moves from one level to the other over 30 ns after each envelope edge.
    level = np.interp(time, [0, at, at + 30e-9, fall, fall + 30e-9, again, again + 30e-9, stop],
                      [low, low, high, high, low, low, high, high])
    offset = np.where(is_high, -data["high_error_mv"], data["low_error_mv"]) * 1e-3
    ripple = np.where(is_high, data["high_ripple_mv"], data["low_ripple_mv"]) * 1e-3
    output = level + offset + ripple * triangle
    index = (time // period).astype(int)
    low_duty = np.asarray(data["low_duties"])[index % 2]
    duty = np.where(is_high, data["high_duty"], low_duty)
    lx = np.where((phase >= 0.25) & (phase < 0.25 + duty), 3.3, 0.0)
    bang = np.zeros_like(time)
    for on, off in data["turn_ons"]:
        bang[(time >= on) & (time < off)] = 0.1
    flat = np.ones_like(time)
    envelope = np.where(is_high, high, low)
    write_binary(folder / "step.raw", {
        "time": time, "v(out)": output, "v(env)": envelope, "v(lx)": lx, "v(vddp)": 3.3 * flat, "v(vssp)": 0 * flat,
        "v(xchip.gp)": 3.3 * flat, "v(xchip.gn)": 0 * flat, "i(l.xboard.xbb.lwire)": bang})
    names = ("envelope_low", "envelope_high", "step_at", "fall_at", "second_step_at", "measure_stop")
    (folder / "run.sp").write_text("* step\n.param " + " ".join(f"{name}={data[name]}" for name in names) + "\n")


def repeated(text, name):
    return [float(line.split(" = ")[1]) for line in text.strip().split("\n") if line.startswith(name + " = ")]


def test_step_range_and_hand_over(tmp_path):
    data = json.loads((CASES / "step_run.json").read_text())
    step_folder(tmp_path, data)
    done = post(tmp_path, "step")
    assert done.returncode == 0, done.stderr
    assert repeated(done.stdout, "range_error_mv") == pytest.approx([data["low_error_mv"], data["high_error_mv"]], abs=0.3)
    assert repeated(done.stdout, "range_ripple_mv") == pytest.approx([data["low_ripple_mv"], data["high_ripple_mv"]],
                                                                     abs=0.3)
    low_alternation, high_alternation = repeated(done.stdout, "range_alternation")
    assert low_alternation == pytest.approx(0.04, abs=2e-3)
    assert high_alternation < 2e-3
    assert repeated(done.stdout, "bang_turn_ons") == [2]
    assert repeated(done.stdout, "hand_over_turn_ons") == [1]
