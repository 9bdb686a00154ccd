"""The switching model builds, runs a 1 us step with the typical parameters and writes its CSV."""

import csv
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "modulator"
COLUMNS = ["time", "envelope", "output", "switch_node", "inductor_current", "bangbang_current", "control"]


def test_step_runs_and_settles(tmp_path):
    built = subprocess.run(["make", "-C", str(ROOT), "model-binary"], capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, f"make model-binary failed:\n{built.stdout[-2000:]}\n{built.stderr[-2000:]}"
    out = tmp_path / "step.csv"
    ran = subprocess.run([str(BINARY), "--params", str(ROOT / "model" / "typical.params"), "--envelope", "step",
                          "--bangbang", "1", "--start", "0", "--stop", "1e-6", "--out", str(out)],
                         capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stderr
    with out.open() as file:
        rows = list(csv.reader(file))
    assert rows[0] == COLUMNS
    values = [[float(word) for word in row] for row in rows[1:]]
    assert abs(values[-1][0] - 1e-6) < 1e-12
    last_period = [row[2] for row in values if row[0] >= 1e-6 - 20e-9]
    assert abs(sum(last_period) / len(last_period) - 2.2) < 0.05


def test_missing_name_fails(tmp_path):
    built = subprocess.run(["make", "-C", str(ROOT), "model-binary"], capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stderr[-2000:]
    lines = (ROOT / "model" / "typical.params").read_text().splitlines()
    partial = tmp_path / "partial.params"
    partial.write_text("\n".join(line for line in lines if not line.startswith("ota_gain")) + "\n")
    ran = subprocess.run([str(BINARY), "--params", str(partial), "--envelope", "step", "--stop", "1e-7", "--out",
                          str(tmp_path / "never.csv")], capture_output=True, text=True, timeout=60)
    assert ran.returncode != 0
    assert "ota_gain" in ran.stderr
