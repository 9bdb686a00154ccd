"""Envelope bandwidth of the switching model: the peak tracking error of sine envelopes against their frequency."""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, table

FREQUENCIES = (0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6)
LOW, HIGH = 0.8, 2.2
PERIOD = 20e-9
# the specification's tracking limit
LIMIT = 0.1
ENVELOPE_STEP = 1e-9
TRACKING_ROW = "tracking"
REFERENCE_FREQUENCY = 1e6
COLUMNS = ("time", "output", "env_pin")
# Above 1 MHz the array fires on some rising flanks and not on others, so the error changes from one period to the
# next and the first measured period alone can read low.
MEASURED_PERIODS, MEASURED_TIME = 3, 4e-6


class BandwidthError(Exception):
    """A model run failed, or its output or an input file could not be read."""


def sine(time, frequency):
    """The sine deck's envelope: from 0.8 V at t = 0 up to 2.2 V and back, once a period."""
    middle, amplitude = (HIGH + LOW) / 2, (HIGH - LOW) / 2
    return middle - amplitude * np.cos(2 * math.pi * frequency * np.asarray(time, dtype=float))


def window(frequency):
    """One period to settle, then one measured, as the sine deck."""
    return 1 / frequency, 2 / frequency


def periods(frequency):
    """Measured periods after the settling one: at least three and at least 4 us."""
    return max(MEASURED_PERIODS, math.ceil(MEASURED_TIME * frequency - 1e-9))


def run_stop(frequency):
    """The model runs one switching period past the measured periods, so that its last sample lies beyond them."""
    return (1 + periods(frequency)) / frequency + PERIOD


def write_envelope(path, frequency):
    """The envelope as the model's time,envelope pairs, 1 ns apart up to the end of the run."""
    stop = run_stop(frequency)
    time = np.arange(0, stop + ENVELOPE_STEP / 2, ENVELOPE_STEP)
    lines = ["time,envelope"] + [f"{moment:.9e},{value:.9f}" for moment, value in zip(time, sine(time, frequency))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_run(path):
    """The model's CSV, with the probe columns, as one array for each column that the figure needs."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise BandwidthError(f"{path}: {error.strerror}") from None
    if not rows:
        raise BandwidthError(f"{path}: the file is empty")
    header = [word.strip() for word in rows[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise BandwidthError(f"{path}: no column {', '.join(missing)} (the model runs with --probe 1)")
    body = [row for row in rows[1:] if row]
    if len(body) < 2 or any(len(row) != len(header) for row in body):
        raise BandwidthError(f"{path}: fewer than two rows, or rows of the wrong length")
    try:
        data = np.array([[float(word) for word in row] for row in body], dtype=float)
    except ValueError:
        raise BandwidthError(f"{path}: a row that is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise BandwidthError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, header.index("time")]) <= 0):
        raise BandwidthError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in COLUMNS}


def peak_error(run, start, stop):
    """Largest difference of the output and the ENV pin, each averaged over each switching period, from start to
    stop."""
    if run["time"][-1] < stop:
        raise BandwidthError(f"the run stops at {run['time'][-1] * 1e6:.4g} us, before {stop * 1e6:.4g} us")
    try:
        return measure.tracking_error(run["time"], run["output"], run["env_pin"], PERIOD, start, stop)
    except measure.MeasureError as error:
        raise BandwidthError(str(error)) from None


def errors(run, frequency):
    """The peak error over the first period after settling, as the sine deck, and over every measured period."""
    start, stop = window(frequency)
    try:
        return {"first": peak_error(run, start, stop),
                "every": peak_error(run, start, start + periods(frequency) / frequency)}
    except BandwidthError as error:
        raise BandwidthError(f"the run at {frequency / 1e6:g} MHz: {error}") from None


def highest_tracked(errors, limit=LIMIT):
    """The highest frequency up to which every swept frequency tracks within limit, or None."""
    tracked = None
    for frequency in sorted(errors):
        if errors[frequency] > limit:
            break
        tracked = frequency
    return tracked


def run_model(binary, parameters, frequency, folder):
    """One sine envelope through the model, BB_EN high, from the model's own settled start at 0.8 V."""
    name = f"sine_{frequency / 1e6:g}mhz"
    envelope, out, log = (folder / f"{name}{ending}" for ending in (".envelope.csv", ".csv", ".log"))
    out.unlink(missing_ok=True)
    write_envelope(envelope, frequency)
    command = [str(binary), "--params", str(parameters), "--envelope", str(envelope), "--bangbang", "1",
               "--stop", f"{run_stop(frequency):.9g}", "--out", str(out), "--probe", "1"]
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BandwidthError(f"the model failed at {frequency / 1e6:g} MHz (exit status {done.returncode}), see {log}")
    return read_run(out)


def reference(values, corner):
    """The sine deck's figure at the corner from a sign-off run's values.csv, or None with the reason when the
    file or the corner's value is not there. A file that is there but garbled fails."""
    path = Path(values)
    if not path.exists():
        return None, f"no sign-off run's values at {path}"
    try:
        rows = table.read_values(path)
    except (KeyError, ValueError, TypeError, AttributeError, csv.Error) as error:
        raise BandwidthError(f"{path}: not a values table ({error})") from None
    found = rows.get(TRACKING_ROW, {}).get(corner)
    if not found:
        return None, f"{path} holds no {TRACKING_ROW} value at {corner}"
    return max(found) * 1e-3, None


def sweep(binary, parameters, folder, frequencies=FREQUENCIES):
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(parameters).is_file():
        raise BandwidthError(f"no parameter file {parameters} (the model bench writes it from its block decks)")
    return {frequency: errors(run_model(binary, parameters, frequency, folder), frequency)
            for frequency in frequencies}


def corner_parameters(text):
    corner, _, path = text.partition("=")
    if not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE, not {text!r}")
    return corner, Path(path)


def report(results, references, values):
    lines = ["Envelope bandwidth: sine envelopes from 0.8 to 2.2 V with BB_EN high, peak error of the output against",
             "ENV, each averaged over each switching period, after one period of settling.",
             "model: the switching model with the parameters of the model bench's block decks at the corner, over the",
             "first period after settling (as the sine deck) and over every measured period "
             f"(at least {MEASURED_PERIODS} periods and {MEASURED_TIME * 1e6:g} us).",
             f"transistors: the sine deck's {REFERENCE_FREQUENCY / 1e6:g} MHz figure (tracking row) from {values}, "
             "bang-bang block extracted.", "",
             f"{'corner':<10}{'MHz':>6}{'model, first mV':>17}{'model, every mV':>17}{'transistors mV':>16}"]
    for corner, found in results.items():
        value = references[corner][0]
        for frequency, error in found.items():
            beside = ""
            if frequency == REFERENCE_FREQUENCY:
                beside = f"{value * 1e3:.1f}" if value is not None else "none"
            lines.append(f"{corner:<10}{frequency / 1e6:>6g}{error['first'] * 1e3:>17.1f}{error['every'] * 1e3:>17.1f}"
                         f"{beside:>16}")
    lines.append("")
    for corner, found in results.items():
        tracked = highest_tracked({frequency: error["every"] for frequency, error in found.items()})
        text = f"{tracked / 1e6:g} MHz" if tracked is not None else f"none of the sweep, from {min(found) / 1e6:g} MHz"
        lines.append(f"{corner}: highest frequency tracked within {LIMIT * 1e3:.0f} mV in every period (model): {text}")
    for corner, (value, missing) in references.items():
        if missing:
            lines.append(f"{corner}: no transistor figure ({missing})")
    return "\n".join(lines)


def write_table(path, results, references):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "frequency_mhz", "model_first_period_mv", "model_every_period_mv",
                         "transistor_error_mv"])
        for corner, found in results.items():
            value = references[corner][0]
            for frequency, error in found.items():
                beside = f"{value * 1e3:.2f}" if value is not None and frequency == REFERENCE_FREQUENCY else ""
                writer.writerow([corner, f"{frequency / 1e6:g}", f"{error['first'] * 1e3:.2f}",
                                 f"{error['every'] * 1e3:.2f}", beside])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, type=Path, help="the model binary, build/model/modulator")
    parser.add_argument("--params", required=True, action="append", type=corner_parameters,
                        help="CORNER=FILE, a parameter file that the model bench wrote at that corner")
    parser.add_argument("--values", required=True, type=Path, help="a sign-off run's spec/values.csv")
    parser.add_argument("--out", required=True, type=Path, help="folder for the envelopes, runs and table")
    args = parser.parse_args(argv)
    try:
        if not args.model.is_file():
            raise BandwidthError(f"no model binary {args.model} (make model-binary)")
        results, references = {}, {}
        for corner, parameters in args.params:
            results[corner] = sweep(args.model, parameters, args.out / corner)
            references[corner] = reference(args.values, corner)
    except BandwidthError as error:
        print(f"tuprise.bandwidth: {error}", file=sys.stderr)
        return 1
    write_table(args.out / "bandwidth.csv", results, references)
    print(report(results, references, args.values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
