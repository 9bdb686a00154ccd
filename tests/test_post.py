import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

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
