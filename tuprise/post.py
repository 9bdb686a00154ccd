"""Figures of the whole-loop benches, from the raw file that each bench writes in its run folder."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

PERIOD = 20e-9
LOAD = 50.0

# Every whole-loop bench writes these, with the times of its events as .param lines in the deck.
SUPPLY_CONTROL = "i(vcontrol)"
SUPPLY_POWER = "i(vpower)"


class Run:
    """The bench's raw file, its deck's timing parameters and the corner's supply."""

    def __init__(self, folder, bench):
        self.folder = Path(folder)
        self.plot = raw.plot(self.folder / f"{bench}.raw", "transient")
        self.time = self.plot.time
        deck = next(self.folder.glob("run.sp"), None)
        self.parameters = _parameters(deck.read_text() if deck else "")
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or self.parameters.get("vdd", math.nan))
        if not np.isfinite(self.vdd):
            raise measure.MeasureError("the supply voltage is unknown: SIGNOFF_VDD is not set and the deck has no vdd")

    def __getitem__(self, name):
        return self.plot[name].real

    def parameter(self, name):
        if name not in self.parameters:
            raise measure.MeasureError(f"the deck has no .param {name}")
        return float(self.parameters[name])


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(word):
    """A SPICE number such as 0.6u or 1.65, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        return None
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def _parameters(text):
    """The deck's plain numeric .param values; the last definition wins, as in ngspice."""
    found = {}
    for line in text.split("\n"):
        if line.lower().startswith(".param"):
            for name, word in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line):
                value = number(word)
                if value is not None:
                    found[name.lower()] = value
    return found


def switch_stress(run, start, stop):
    """Peak drain-source and gate-source voltage of both switches (R10)."""
    window = (start, stop)
    vddp, vssp, lx = run["v(vddp)"], run["v(vssp)"], run["v(lx)"]
    gate_p, gate_n = run["v(xchip.gp)"], run["v(xchip.gn)"]
    return {
        "peak_vds_p_v": measure.peak(run.time, vddp - lx, *window),
        "peak_vds_n_v": measure.peak(run.time, lx - vssp, *window),
        "peak_vgs_p_v": measure.peak(run.time, vddp - gate_p, *window),
        "peak_vgs_n_v": measure.peak(run.time, gate_n - vssp, *window),
    }


def steady(run):
    start, stop = run.parameter("measure_start"), run.parameter("measure_stop")
    target = run.parameter("envelope")
    output = run["v(out)"]
    control = run.vdd * measure.average(run.time, run[SUPPLY_CONTROL], start, stop)
    power = run.vdd * measure.average(run.time, run[SUPPLY_POWER], start, stop)
    delivered = measure.average(run.time, output**2 / LOAD, start, stop)
    figures = {
        "efficiency_pct": measure.efficiency(delivered, control + power),
        "ripple_mv": 1e3 * measure.peak_to_peak(run.time, output, start, stop),
        "error_mv": 1e3 * abs(measure.average(run.time, output, start, stop) - target),
        "control_ua": 1e6 * control / run.vdd,
        "output_power_mw": 1e3 * delivered,
        "vdda_power_mw": 1e3 * control,
        "vddp_power_mw": 1e3 * power,
    }
    return figures | switch_stress(run, start, stop)


def _rise(run, time, averaged, at, stop, high):
    before = averaged[(time > at - 100e-9) & (time <= at)].mean()
    return measure.transition_time(time, averaged, before, high, at, stop), before


def plateau(run, level, start, stop):
    """Averaged error, ripple and duty alternation over a settled plateau of the envelope."""
    output = run["v(out)"]
    duties = measure.duty_cycles(run.time, run["v(lx)"], run.vdd / 2, PERIOD, start, stop)
    return (1e3 * abs(measure.average(run.time, output, start, stop) - level),
            1e3 * measure.peak_to_peak(run.time, output, start, stop),
            measure.alternation(duties))


# The plateaus are read over their last 150 ns, the low one ending 10 ns before BB_EN falls.
PLATEAU = 150e-9


def step(run):
    """The first step has the bang-bang source, the second, after the output has fallen back, has not."""
    at, fall, again, stop = (run.parameter(name) for name in ("step_at", "fall_at", "second_step_at", "measure_stop"))
    low, high = run.parameter("envelope_low"), run.parameter("envelope_high")
    time, averaged = measure.sliding_average(run.time, run["v(out)"], PERIOD, PERIOD, stop)
    bang = run["i(l.xboard.xbb.lwire)"]
    assisted, start = _rise(run, time, averaged, at, fall, high)
    alone, _ = _rise(run, time, averaged, again, stop, high)
    turn_ons = measure.count_turn_ons(run.time, bang, 0.02, at, fall)
    if turn_ons < 1:
        raise measure.MeasureError("the bang-bang array never turned on during the assisted step")
    figures = {
        "rise_ns": 1e9 * assisted,
        "rise_unassisted_ns": 1e9 * alone,
        "assist_ratio": alone / assisted,
        "start_v": start,
        "bang_turn_ons": turn_ons,
        "hand_over_turn_ons": turn_ons - 1,
        "bang_peak_ma": 1e3 * measure.peak(run.time, bang, at, fall),
        "bang_peak_disabled_ma": 1e3 * measure.peak(run.time, bang, again, stop),
    }
    # Each range figure is printed for the low end and then the high end, and each value is judged.
    ends = [plateau(run, low, again - 10e-9 - PLATEAU, again - 10e-9), plateau(run, high, fall - PLATEAU, fall)]
    ranges = [(name, end[index]) for index, name in enumerate(("range_error_mv", "range_ripple_mv", "range_alternation"))
              for end in ends]
    return list((figures | switch_stress(run, at, stop)).items()) + ranges


# The settled level comes from the run's last 300 ns, whose last two 100 ns must agree within a quarter of the
# settling band, with what is left of an exponential tail added. The run keeps 1.4 us after the step. A slow tail
# then cannot set its own reference (R24).
SETTLED_AFTER = 1.4e-6
SETTLED_WINDOW = 100e-9


def stability(run):
    at, stop = run.parameter("step_at"), run.parameter("measure_stop")
    low, high = run.parameter("envelope_low"), run.parameter("envelope_high")
    if stop - at < SETTLED_AFTER - 1e-12:
        raise measure.MeasureError(f"the run keeps {(stop - at) * 1e6:.4g} us after the step, less than "
                                   f"{SETTLED_AFTER * 1e6:.4g} us")
    band = 0.01 * abs(high - low)
    time, averaged = measure.sliding_average(run.time, run["v(out)"], PERIOD, PERIOD, stop)
    before = averaged[(time > at - 100e-9) & (time <= at)].mean()
    final = measure.final_value(time, averaged, stop, SETTLED_WINDOW, band / 4, band)
    figures = {
        "overshoot_pct": measure.overshoot(time, averaged, before, final, at, stop),
        "settle_ns": 1e9 * measure.settling_time(time, averaged, final, band, at, stop),
        "final_error_mv": 1e3 * (final - high),
    }
    return figures | switch_stress(run, at, stop)


def sine(run):
    start, stop = run.parameter("measure_start"), run.parameter("measure_stop")
    figures = {"error_mv": 1e3 * measure.tracking_error(run.time, run["v(out)"], run["v(env)"], PERIOD, start, stop)}
    return figures | switch_stress(run, start, stop)


def startup(run):
    at, stop = run.parameter("enable_at"), run.parameter("measure_stop")
    target = run.parameter("envelope")
    time, averaged = measure.sliding_average(run.time, run["v(out)"], PERIOD, PERIOD, stop)
    figures = {
        "settle_ns": 1e9 * measure.settling_time(time, averaged, target, 0.02 * target, at, stop),
        "peak_inductor_ma": 1e3 * measure.peak(run.time, run["i(l.xboard.lbuck)"], at, stop),
        "peak_output_v": measure.peak(run.time, run["v(out)"], at, stop),
        "bang_turn_ons": measure.count_turn_ons(run.time, run["i(l.xboard.xbb.lwire)"], 0.02, at, stop),
    }
    return figures | switch_stress(run, at, stop)


BENCHES = {"steady": steady, "step": step, "stability": stability, "sine": sine, "startup": startup}


def cpu_rate(folder, simulated):
    """ngspice's CPU seconds for each simulated microsecond, from the run's log."""
    log = Path(folder) / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    found = re.findall(r"(?im)^\s*Total (?:analysis|elapsed) time \(seconds\)\s*=\s*([\d.]+)", text)
    if not found:
        return None
    return float(found[-1]) / (simulated * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        run = Run(args.folder, args.bench)
        figures = BENCHES[args.bench](run)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"tuprise.post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items() if isinstance(figures, dict) else figures:
        print(f"{name} = {value:.6g}")
    rate = cpu_rate(args.folder, run.time[-1] - run.time[0])
    if rate is not None:
        print(f"cpu_seconds_per_us = {rate:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
