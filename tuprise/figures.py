"""Datasheet plots from the raw files of a sign-off run: the envelope step and the 1 MHz sine at one corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, raw  # noqa: E402
from .post import PERIOD  # noqa: E402


def step(folder, corner, out):
    run = raw.plot(Path(folder) / "step" / corner / "step.raw")
    time = run.time
    grid, averaged = measure.sliding_average(time, run["v(out)"], PERIOD, PERIOD, time[-1])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    axes.plot(time * 1e9, run["v(env)"], color="grey", linewidth=0.8, label="envelope")
    axes.plot(time * 1e9, run["v(out)"], color="tab:blue", linewidth=0.5, alpha=0.5, label="output")
    axes.plot(grid * 1e9, averaged, color="tab:blue", linewidth=1.5, label="output, period average")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"0.6 to 2.2 V step at {corner}, BB_EN high then low\nschematic with the bang-bang block extracted (signoff run, bench step)", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / f"step_{corner}.png")
    plt.close(figure)


def sine(folder, corner, out):
    run = raw.plot(Path(folder) / "sine" / corner / "sine.raw")
    time = run.time
    grid, output = measure.sliding_average(time, run["v(out)"], PERIOD, PERIOD, time[-1])
    _, envelope = measure.sliding_average(time, run["v(env)"], PERIOD, PERIOD, time[-1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=90, sharex=True)
    top.plot(grid * 1e9, envelope, color="grey", linewidth=0.8, label="envelope")
    top.plot(grid * 1e9, output, color="tab:blue", linewidth=1.2, label="output, period average")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    top.set_title(f"1 MHz sine, 0.8 to 2.2 V, at {corner}, BB_EN high\nschematic with the bang-bang block extracted (signoff run, bench sine)", fontsize=8)
    bottom.plot(grid * 1e9, 1e3 * (output - envelope), color="tab:red", linewidth=1.0)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out / f"sine_{corner}.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/signoff/tuprise/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        step(args.folder, args.corner, out)
        sine(args.folder, args.corner, out)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"tuprise.figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
