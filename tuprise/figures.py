"""Datasheet plots from a sign-off run (the envelope step, the 1 MHz sine, the trip samples, the model's two-tone run
and its loop gain) and from the efficiency sweep that make efficiency-sweep runs."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, raw, table  # noqa: E402
from .post import PERIOD  # noqa: E402


def step(folder, corner, out, run_name):
    run = raw.plot(Path(folder) / "step" / corner / "step.raw")
    time = run.time
    grid, averaged = measure.sliding_average(time, run["v(out)"], PERIOD, PERIOD, time[-1])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    axes.plot(time * 1e9, run["v(env)"], color="grey", linewidth=0.8, label="envelope")
    axes.plot(time * 1e9, run["v(out)"], color="tab:blue", linewidth=0.5, alpha=0.5, label="output")
    axes.plot(grid * 1e9, averaged, color="tab:blue", linewidth=1.5, label="output, period average")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"0.6 to 2.2 V step at {corner}, BB_EN high then low\nschematic with the bang-bang block extracted, bench step, {run_name}", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / f"step_{corner}.png")
    plt.close(figure)


def sine(folder, corner, out, run_name):
    run = raw.plot(Path(folder) / "sine" / corner / "sine.raw")
    time = run.time
    grid, output = measure.sliding_average(time, run["v(out)"], PERIOD, PERIOD, time[-1])
    _, envelope = measure.sliding_average(time, run["v(env)"], PERIOD, PERIOD, time[-1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=90, sharex=True)
    top.plot(grid * 1e9, envelope, color="grey", linewidth=0.8, label="envelope")
    top.plot(grid * 1e9, output, color="tab:blue", linewidth=1.2, label="output, period average")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    top.set_title(f"1 MHz sine, 0.8 to 2.2 V, at {corner}, BB_EN high\nschematic with the bang-bang block extracted, bench sine, {run_name}", fontsize=8)
    bottom.plot(grid * 1e9, 1e3 * (output - envelope), color="tab:red", linewidth=1.0)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out / f"sine_{corner}.png")
    plt.close(figure)


def _values(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def trip(folder, out, run_name):
    readings = table.read_values(Path(folder) / "values.csv").get("trip")
    if not readings:
        raise measure.MeasureError(f"{folder}/values.csv holds no trip readings")
    figure, axes = plt.subplots(figsize=(6, 3), dpi=90)
    corners, values = list(readings), list(readings.values())
    axes.hist(values, bins=range(40, 121, 2), stacked=True, label=[f"{corner}, {len(v)} readings" for corner, v in zip(corners, values)])
    axes.axvline(40, color="black", linewidth=0.8)
    axes.axvline(120, color="black", linewidth=0.8)
    axes.set_xlabel("trip offset, envelope less output (mV)")
    axes.set_ylabel("readings")
    axes.set_title(f"bang-bang trip at 0.6, 1.4 and 2.2 V, 30 mismatch samples a corner\nextracted bang-bang block, bench trip, {run_name}", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "trip_samples.png")
    plt.close(figure)


def efficiency(sweeps, out, run_name, points):
    figure, axes = plt.subplots(figsize=(6, 3), dpi=90)
    for corner, folder in sweeps:
        readings = {}
        for row in _values(Path(folder) / "values.csv"):
            if row["row"] == "efficiency":
                envelope = float(row["where"].split("envelope=")[1].split()[0].rstrip(","))
                readings[envelope] = float(row["value"])
        if len(readings) != points:
            raise measure.MeasureError(f"{folder}/values.csv holds {len(readings)} efficiency readings, not {points}")
        envelopes = sorted(readings)
        axes.plot(envelopes, [readings[e] for e in envelopes], marker="o", label=corner)
    axes.set_xlabel("output (V)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title(f"efficiency into 50 ohm, BB_EN low\nschematic with the bang-bang block extracted, bench steady, {run_name}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "efficiency_sweep.png")
    plt.close(figure)


def two_tone(folder, corner, out, run_name):
    table = np.genfromtxt(Path(folder) / "model" / corner / "model_two_tone.csv", delimiter=",", names=True)
    if table.size < 2:
        raise measure.MeasureError(f"{folder}/model/{corner}/model_two_tone.csv holds no run")
    time = table["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=90, sharex=True)
    top.plot(time * 1e9, table["envelope"], color="grey", linewidth=0.8, label="envelope")
    top.plot(time * 1e9, table["output"], color="tab:blue", linewidth=0.8, label="output")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    top.set_title(f"two-tone envelope 0.6 + 1.6 |cos(pi 1 MHz t)| V at {corner}, BB_EN high\n"
                  f"model with parameters from block simulations, bench model, {run_name}", fontsize=8)
    bottom.plot(time * 1e9, 1e3 * (table["output"] - table["envelope"]), color="tab:red", linewidth=0.6)
    bottom.set_ylabel("output less envelope (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out / f"two_tone_{corner}.png")
    plt.close(figure)


def loop_gain(folder, corner, out, run_name, binary="build/model/modulator"):
    parameters = Path(folder) / "model" / corner / "model.params"
    if not parameters.is_file():
        raise measure.MeasureError(f"{parameters} does not exist")
    frequencies, gains, phases = [], [], []
    for frequency in np.geomspace(0.5e6, 40e6, 19):
        done = subprocess.run([binary, "--params", str(parameters), "--loop", f"{frequency:.6g}"],
                              capture_output=True, text=True)
        words = done.stdout.split()
        if done.returncode != 0 or len(words) != 3:
            raise measure.MeasureError(f"the model's loop run at {frequency:.3g} Hz failed: {done.stderr.strip()}")
        frequencies.append(float(words[0]))
        gains.append(float(words[1]))
        phases.append(float(words[2]))
    phases = np.degrees(np.unwrap(np.radians(phases)))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=90, sharex=True)
    top.semilogx(frequencies, gains, marker=".", color="tab:blue")
    top.axhline(0, color="black", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"loop gain at 1.65 V, {corner}, 10 mV injected between the output and FB\n"
                  f"model with parameters from block simulations, bench model, {run_name}", fontsize=8)
    bottom.semilogx(frequencies, phases, marker=".", color="tab:red")
    bottom.set_ylabel("phase (degrees)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / f"loop_gain_{corner}.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/signoff/tuprise/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--run", required=True, help="the run that made the raw files, named in each title")
    parser.add_argument("--sweep", nargs=2, action="append", metavar=("CORNER", "FOLDER"),
                        help="an efficiency sweep's spec folder; only the efficiency plot is drawn")
    parser.add_argument("--points", type=int, default=5, help="the outputs each sweep must give")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.sweep:
            efficiency(args.sweep, out, args.run, args.points)
        else:
            step(args.folder, args.corner, out, args.run)
            sine(args.folder, args.corner, out, args.run)
            trip(args.folder, out, args.run)
            two_tone(args.folder, args.corner, out, args.run)
            loop_gain(args.folder, args.corner, out, args.run)
    except (OSError, KeyError, ValueError, raw.RawError, measure.MeasureError) as error:
        print(f"tuprise.figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
