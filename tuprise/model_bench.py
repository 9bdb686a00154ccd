"""Parameters of the switching model from block simulations at one corner, and the model's step and two-tone runs
against the assisted step on transistors."""

import fcntl
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from . import measure, post, raw

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
MODEL = ROOT / "build" / "model" / "modulator"
PERIOD = post.PERIOD

# The contract's names, in its order, each printed with its unit and scale.
PARAMETERS = [
    ("supply", "supply_v", 1),
    ("resistor_scale", "resistor_scale", 1),
    ("capacitor_scale", "capacitor_scale", 1),
    ("ota_gain", "ota_gain", 1),
    ("ota_unity", "ota_unity_mhz", 1e-6),
    ("ota_zero", "ota_zero_mhz", 1e-6),
    ("ota_pole", "ota_pole_mhz", 1e-6),
    ("ota_slew", "ota_slew_v_per_us", 1e-6),
    ("control_low", "control_low_v", 1),
    ("control_high", "control_high_v", 1),
    ("control_knee_low", "control_knee_low_v", 1),
    ("control_knee_high", "control_knee_high_v", 1),
    ("ota_overrange_low", "ota_overrange_low_v", 1),
    ("ota_overrange_high", "ota_overrange_high_v", 1),
    ("ramp_low", "ramp_low_v", 1),
    ("ramp_high", "ramp_high_v", 1),
    ("ramp_peak_at", "ramp_peak_at_ns", 1e9),
    ("reset_fall_start", "reset_fall_start_ns", 1e9),
    ("reset_fall", "reset_fall_ns", 1e9),
    ("reset_end", "reset_end_ns", 1e9),
    ("pair_ratio", "pair_ratio", 1),
    ("derivative_reference", "derivative_reference_v", 1),
    ("comparator_offset", "comparator_offset_mv", 1e3),
    ("comparator_hysteresis", "comparator_hysteresis_mv", 1e3),
    ("preamp_time", "preamp_time_ns", 1e9),
    ("preamp_limit", "preamp_limit_v", 1),
    ("trigger_delay_rise", "trigger_delay_rise_ns", 1e9),
    ("trigger_delay_fall", "trigger_delay_fall_ns", 1e9),
    ("driver_delay_rise", "driver_delay_rise_ns", 1e9),
    ("driver_delay_fall", "driver_delay_fall_ns", 1e9),
    ("dead_time_rise", "dead_time_rise_ns", 1e9),
    ("dead_time_fall", "dead_time_fall_ns", 1e9),
    ("pmos_resistance", "pmos_resistance_ohm", 1),
    ("nmos_resistance", "nmos_resistance_ohm", 1),
    ("clamp_drop", "clamp_drop_v", 1),
    ("bangbang_offset", "bangbang_offset_mv", 1e3),
    ("bangbang_hysteresis", "bangbang_hysteresis_mv", 1e3),
    ("bangbang_delay", "bangbang_delay_ns", 1e9),
    ("bangbang_current", "bangbang_current_ma", 1e3),
    ("bangbang_hold_off", "bangbang_hold_off_ns", 1e9),
    ("bangbang_hold_lift", "bangbang_hold_lift_mv", 1e3),
]

# Block figures printed beside the parameters, which the model does not take.
BLOCK_FIGURES = [
    ("comparator_delay", "comparator_delay_ns", 1e9),
    ("comparator_delay_reset", "comparator_delay_reset_ns", 1e9),
    ("comparator_fit", "comparator_fit_ns", 1e9),
    ("bangbang_delay_on", "bangbang_delay_on_ns", 1e9),
    ("bangbang_delay_off", "bangbang_delay_off_ns", 1e9),
]

# The model holds the netlist's rppd and cmim at their tt values, so each scale is the device deck's resistor or
# capacitor over its value at tt (this bench's device deck, run by signoff sim at tt).
RESISTOR_AT_TT = 98.829e3
CAPACITOR_AT_TT = 3.86385e-12

# the model's runs
STEP_AT, STEP_STOP, STEP_LOW, STEP_HIGH, STEP_EDGE = 0.3e-6, 0.9e-6, 0.6, 2.2, 20e-9
# The assisted step's averaged error is read from 300 to 580 ns after the edge.
PLATEAU_WINDOW = (300e-9, 580e-9)
# the stability deck's step, BB_EN low
STABILITY_AT, STABILITY_STOP, STABILITY_LOW, STABILITY_HIGH = 0.6e-6, 2.0e-6, 1.4, 1.9
TWO_TONE_START, TWO_TONE_STOP = 1e-6, 3e-6
MODEL_COLUMNS = ["time", "envelope", "output", "switch_node", "inductor_current", "bangbang_current", "control"]
ENVELOPE_TOLERANCE = 5e-3


class BenchError(Exception):
    """A simulation failed, or a figure could not be read from it."""


class Corner:
    """The run folder, header, netlist and supply that signoff gives the command."""

    def __init__(self, environ):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: the model bench runs under signoff")
        self.name = environ["SIGNOFF_CORNER"]
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.temperature = environ.get("SIGNOFF_TEMP", "")
        try:
            self.supply = float(environ["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']!r}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        declared = header_supply(self.header.read_text())
        if declared is not None and abs(declared - self.supply) > 1e-9:
            raise BenchError(f"the header sets vdd to {declared} V and SIGNOFF_VDD is {self.supply} V")
        self.declares_supply = declared is not None


def header_supply(text):
    """The value of the header's .param vdd, or None where it has none."""
    found = None
    for line in text.split("\n"):
        if line.lower().startswith(".param"):
            match = re.search(r"(?i)\bvdd\s*=\s*([^\s{}']+)", line)
            if match:
                found = post.number(match[1])
    return found


INCLUDE = re.compile(r"(?i)^(\.include|\.inc)\s+(\S+)\s*$")


def deck_text(template, header, netlist, supply=None):
    """The deck of a template from bench/, with the header and the netlist first, so that the extracted blocks win
    over circuit/, and the template's own includes made absolute. supply adds .param vdd where the header has none."""
    lines = template.read_text().split("\n")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if supply is not None:
        head.append(f".param vdd={supply}")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match[2]).is_absolute():
            line = f"{match[1]} {(template.parent / match[2]).resolve()}"
        body.append(line)
    return "\n".join(head + body)


# ngspice's lines that void a run. An operating point that falls back on a transient one leaves latches undecided,
# so it fails too. Warnings about a subcircuit defined twice are expected, because the netlist comes before circuit/.
LOG_ERRORS = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|no such vector"
                        r"|singular matrix|source stepping failed|transient op started|fatal).*$")


def log_errors(text):
    """The lines of an ngspice log that show a failed run."""
    return [match[0].strip() for match in LOG_ERRORS.finditer(text)]


def simulate(corner, name):
    """Writes bench/NAME.sp into the run folder, runs it in ngspice and returns its parameters."""
    template = BENCH / f"{name}.sp"
    if not template.is_file():
        raise BenchError(f"{template} does not exist")
    text = deck_text(template, corner.header, corner.netlist, None if corner.declares_supply else corner.supply)
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    log = corner.folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT)
    errors = log_errors(log.read_text(errors="replace"))
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({shown}), see {log}")
    return post._parameters(text)


def read(corner, name, analysis, stop=None):
    """A plot that a deck wrote; a transient must reach stop."""
    try:
        plot = raw.plot(corner.folder / f"{name}.raw", analysis)
    except raw.RawError as error:
        raise BenchError(str(error)) from None
    if stop is not None and plot.time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{name}: the run stopped at {plot.time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    return plot


def vector(plot, name):
    try:
        return plot[name]
    except raw.RawError as error:
        raise BenchError(str(error)) from None


# block figures

def devices(operating, alternating):
    """resistor_scale, capacitor_scale and clamp_drop from the operating point and the 1 MHz AC point."""
    resistance = vector(operating, "v(resistor_top)")[0].real / abs(vector(operating, "i(vresistor)")[0].real)
    frequency = vector(alternating, "frequency")[0].real
    admittance = vector(alternating, "i(vcapacitor)")[0] / vector(alternating, "v(capacitor_top)")[0]
    capacitance = abs(admittance.imag) / (2 * math.pi * frequency)
    return {
        "resistor_scale": resistance / RESISTOR_AT_TT,
        "capacitor_scale": capacitance / CAPACITOR_AT_TT,
        "clamp_drop": -vector(operating, "v(lx)")[0].real,
    }


# The OTA's response from INP less INN to VC in its networks is fitted between these frequencies, where the Miller
# zero and the output pole act and the fixture's injection still reads it.
RESPONSE_FIT = (2e6, 200e6)


def ota_response(frequency, response, gain):
    """ota_unity, ota_zero and ota_pole of the model's OTA, gain (1 + s / zero) / ((1 + s gain / unity)
    (1 + s / pole)) with s in radians a second, fitted to the response in magnitude and phase. The Miller zero near
    60 MHz flattens the gain, so the model's gain at the loop's crossover and at the switching ripple follow the
    block's."""
    inside = (frequency >= RESPONSE_FIT[0]) & (frequency <= RESPONSE_FIT[1])
    if np.count_nonzero(inside) < 6:
        raise BenchError(f"the OTA's AC run holds too few points from {RESPONSE_FIT[0] / 1e6:.4g} to "
                         f"{RESPONSE_FIT[1] / 1e6:.4g} MHz")
    frequency, response = frequency[inside], response[inside]

    def misfit(values):
        unity, zero, pole = np.exp(values)
        s = 2j * math.pi * frequency
        ratio = np.log(gain * (1 + s / (2 * math.pi * zero))
                       / ((1 + s * gain / (2 * math.pi * unity)) * (1 + s / (2 * math.pi * pole))) / response)
        return np.concatenate([ratio.real, ratio.imag])

    found = optimize.least_squares(misfit, np.log([2e8, 6e7, 4e8]))
    if np.abs(found.fun).max() > 0.2:
        raise BenchError(f"the OTA's response departs from the model's by {np.abs(found.fun).max():.3g} in its "
                         "logarithm")
    unity, zero, pole = (float(value) for value in np.exp(found.x))
    return {"ota_unity": unity, "ota_zero": zero, "ota_pole": pole}


def _slew(time, value, initial, final, start, stop):
    """Slew over 20 to 80 % of a transition."""
    try:
        spent = measure.transition_time(time, value, initial, final, start, stop, 0.2, 0.8)
    except measure.MeasureError as error:
        raise BenchError(f"VC: {error}") from None
    return 0.6 * abs(final - initial) / spent


def ota(limits, alternating, transient, parameters):
    """The OTA's limits with its inputs forced apart, its response from INP less INN to VC in the networks, and VC's
    slew from the start to the low limit after the envelope falls and from there to the high limit after it rises."""
    low, high = (float(value) for value in sorted(vector(limits, "v(vc_alone)").real[[0, -1]]))
    frequency = vector(alternating, "frequency").real
    response = vector(alternating, "v(vc)") / (vector(alternating, "v(xfixture.inp)")
                                               - vector(alternating, "v(xfixture.inn)"))
    gain = float(abs(response[0]))
    time, control = transient.time, vector(transient, "v(vc)").real
    fall_at, rise_at = 10e-9, parameters["rise_at"]
    start = float(np.interp(fall_at, time, control))
    bottom = float(np.interp(rise_at, time, control))
    # The OTA bench takes the slower direction.
    slew = min(_slew(time, control, start, low, fall_at, rise_at), _slew(time, control, bottom, high, rise_at, time[-1]))
    return {"ota_gain": gain, "ota_slew": slew, "control_low": low, "control_high": high} | ota_response(
        frequency, response, gain)


# VC's line as it leaves a limit runs through these distances from the limit, beyond the output stage's knee, and
# the knee is fitted where VC lies between the distances of KNEE_SPAN from the limit.
DEPARTURE_NEAR, DEPARTURE_FAR = 0.3, 0.6
KNEE_SPAN = (0.005, 0.15)
DEPARTURE_WINDOW = 200e-9


def ota_recovery(transient, parameters, response):
    """How far the OTA's first stage runs past each limit, in volts of VC, and the output stage's knee at each, from
    VC leaving the limit once INP less INN reverses to a small error.

    Beyond the knee VC leaves along a line, and the line through its points 0.3 and 0.6 V from the limit, met with
    the limit, gives the departure. The model's first stage comes back at 2 pi ota_unity times the error, and its
    zero and pole put VC ahead of it by 1 / zero - 1 / pole (zero and pole in radians a second), so the inverse of
    the departure plus that lead is linear in the error, and its slope gives the over-range free of the OTA's
    offset. Within the knee the model's VC lies at limit + knee exp((line - limit - knee) / knee), which is fitted
    to the block's VC below the line."""
    time, control = transient.time, vector(transient, "v(vc_alone)").real
    errors = [parameters["error_small"], parameters["error_large"]]
    lead = 1 / (2 * math.pi * response["ota_zero"]) - 1 / (2 * math.pi * response["ota_pole"])
    found = {}
    try:
        for side, direction, sign in (("low", "rise", 1), ("high", "fall", -1)):
            inverse, curves = [], []
            for size in ("small", "large"):
                start = parameters[f"{side}_{size}"]
                limit = float(np.interp(start, time, control))
                near = measure.crossing(time, control, limit + sign * DEPARTURE_NEAR, direction, start,
                                        start + DEPARTURE_WINDOW)
                far = measure.crossing(time, control, limit + sign * DEPARTURE_FAR, direction, near,
                                       start + DEPARTURE_WINDOW)
                rate = (DEPARTURE_FAR - DEPARTURE_NEAR) / (far - near)
                left = near - DEPARTURE_NEAR / rate
                if left + lead <= start:
                    raise BenchError(f"OTA recovery deck: VC left its {side} limit before the input reversed")
                inverse.append(1 / (left + lead - start))
                window = (time >= start) & (time <= near)
                distance = sign * (control[window] - limit)
                kept = (distance >= KNEE_SPAN[0]) & (distance <= KNEE_SPAN[1])
                curves.append((rate * (time[window][kept] - left), np.log(distance[kept])))
            slope = (inverse[1] - inverse[0]) / (errors[1] - errors[0])
            if slope <= 0:
                raise BenchError(f"OTA recovery deck: VC left its {side} limit no sooner at the larger error")
            if min(len(curve[0]) for curve in curves) < 3:
                raise BenchError(f"OTA recovery deck: too few points of VC within the {side} knee")
            line = np.concatenate([curve[0] for curve in curves])
            logarithm = np.concatenate([curve[1] for curve in curves])

            def misfit(knee):
                return float(np.sum((np.log(knee) + (line - knee) / knee - logarithm) ** 2))

            knee = optimize.minimize_scalar(misfit, bounds=(1e-3, 0.5), method="bounded").x
            found[f"ota_overrange_{side}"] = 2 * math.pi * response["ota_unity"] / slope
            found[f"control_knee_{side}"] = float(knee)
    except measure.MeasureError as error:
        raise BenchError(f"OTA recovery deck: {error}") from None
    return found


BOTTOM_WINDOW = 4e-9
# The ramp's rise is fitted with a line between these times after the clock edge, and its reset is timed between
# 80 and 20 % of its fall, the part that the comparator's thresholds cross.
RISE_FIT = (4e-9, 16e-9)
FALL_HIGH, FALL_LOW = 0.8, 0.2


def ramp(transient, parameters):
    """The ramp's bottom, its rise as a line, and its reset, each against CLK's crossing of VDDA/2, averaged over the
    periods read. The line meets the bottom at reset_end and reaches ramp_high at ramp_peak_at, where the ramp is
    highest, in the next period; reset_fall_start and reset_fall extend the fall's 80 to 20 % as a line."""
    time, value = transient.time, vector(transient, "v(ramp)").real
    half = measure.average(time, vector(transient, "v(vdda)").real) / 2
    count = int(parameters["periods"])
    clock = [moment for moment, direction in crossings(time, vector(transient, "v(clk)").real, half)
             if direction == "rise" and moment > parameters["first_edge"] - PERIOD / 4]
    if len(clock) < count + 1:
        raise BenchError(f"ramp deck: {len(clock)} clock edges after {parameters['first_edge'] * 1e9:.4g} ns, "
                         f"where {count + 1} are read")
    found = {name: [] for name in ("ramp_low", "ramp_high", "ramp_peak_at", "reset_fall_start", "reset_fall",
                                   "reset_end")}
    try:
        for edge, following in zip(clock[:count], clock[1:count + 1]):
            bottom = value[(time >= edge) & (time <= edge + BOTTOM_WINDOW)].min()
            rising = (time >= edge + RISE_FIT[0]) & (time <= edge + RISE_FIT[1])
            slope, intercept = np.polyfit(time[rising] - edge, value[rising], 1)
            around = (time >= following - PERIOD / 10) & (time <= following + PERIOD / 10)
            top_at = time[around][np.argmax(value[around])]
            top = value[around].max()
            upper = measure.crossing(time, value, bottom + FALL_HIGH * (top - bottom), "fall", top_at)
            lower = measure.crossing(time, value, bottom + FALL_LOW * (top - bottom), "fall", upper)
            fall = (lower - upper) / (FALL_HIGH - FALL_LOW)
            found["ramp_low"].append(bottom)
            found["ramp_high"].append(intercept + slope * (top_at - edge))
            found["ramp_peak_at"].append(top_at - following)
            found["reset_fall_start"].append(upper - (1 - FALL_HIGH) * fall - following)
            found["reset_fall"].append(fall)
            found["reset_end"].append((bottom - intercept) / slope)
    except measure.MeasureError as error:
        raise BenchError(f"ramp deck: {error}") from None
    return {name: float(np.mean(values)) for name, values in found.items()}


# The preamp's replica runs on a grid of 10 ps, which times its crossings within a picosecond on the decks' inputs.
REPLICA_STEP = 10e-12


def preamp_edges(time, ramp_pair, feedforward_pair, preamp_time, limit, hysteresis):
    """The edges of the model's preamp and trigger, as (time, 'rise' or 'fall'), for inputs sampled at time: the
    ramp pair's input VC less RAMP, held within limit, plus the feedforward pair's share less the offset, through
    one pole, switching as it passes half the hysteresis. The delays after these edges are not included."""
    grid = np.arange(time[0], time[-1], REPLICA_STEP)
    drive = np.clip(np.interp(grid, time, ramp_pair), -limit, limit) + np.interp(grid, time, feedforward_pair)
    # the model's step, exact for a drive that moves linearly between grid points
    decay = math.exp(-REPLICA_STEP / preamp_time)
    lag = preamp_time / REPLICA_STEP * (1 - decay)
    preamp = signal.lfilter([1 - lag, lag - decay], [1, -decay], drive - drive[0]) + drive[0]
    edges, high = [], preamp[0] > 0
    while True:
        threshold = -hysteresis / 2 if high else hysteresis / 2
        beyond = preamp < threshold if high else preamp > threshold
        found = np.argmax(beyond)
        if not beyond[found]:
            return edges
        before = found - 1
        fraction = (threshold - preamp[before]) / (preamp[found] - preamp[before])
        edges.append((float(grid[before] + fraction * REPLICA_STEP), "fall" if high else "rise"))
        high = not high
        preamp, grid = preamp[found:], grid[found:]


# The comparator deck's periods start every 20 ns from 20 ns. Each has PWM rising within 8 ns of its start and
# falling later in it.
FIRST_PERIOD = 20e-9
RISE_WITHIN = 8e-9
# The preamp's time constant and limit are searched from these starts, and the fit must leave no edge further
# than this from the model's.
PREAMP_STARTS = [(time_constant, limit) for time_constant in (0.5e-9, 1e-9, 2e-9) for limit in (0.2, 0.5, 1.0)]
FIT_TOLERANCE = 0.1e-9


def _pwm_edges(transient, count):
    """PWM's rising and falling edge in each of the comparator deck's periods."""
    time = transient.time
    half = measure.average(time, vector(transient, "v(vdda)").real) / 2
    found = crossings(time, vector(transient, "v(pwm)").real, half)
    rises, falls = [], []
    for index in range(count):
        start = FIRST_PERIOD + index * PERIOD
        rise = [moment for moment, direction in found if direction == "rise" and start <= moment < start + RISE_WITHIN]
        fall = [moment for moment, direction in found
                if direction == "fall" and (rise or [start])[0] < moment < start + PERIOD]
        if len(rise) != 1 or len(fall) != 1:
            raise BenchError(f"comparator deck: the period from {start * 1e9:.4g} ns has {len(rise)} rising and "
                             f"{len(fall)} falling PWM edges, where each should have one")
        rises.append(rise[0])
        falls.append(fall[0])
    return np.array(rises), np.array(falls)


def _static_trips(static, lags):
    """VC where the comparator switches up and down in the slow sweep, taken back by the lag of each direction."""
    time = static.time
    half = measure.average(time, vector(static, "v(vdda)").real) / 2
    found = crossings(time, vector(static, "v(pwm)").real, half)
    if [direction for _, direction in found] != ["rise", "fall"]:
        raise BenchError("comparator static deck: PWM should rise once as VC rises and fall once as it falls, and it "
                         + (", ".join(f"{direction}s at {moment * 1e9:.4g} ns" for moment, direction in found)
                            or "never switched"))
    control, feedforward, derivative = (vector(static, name).real for name in ("v(vc)", "v(ff)", "v(fd)"))
    trips = []
    for (moment, direction) in found:
        at = moment - lags[direction]
        trips.append([float(np.interp(at, time, value)) for value in (control, feedforward, derivative)])
    return trips


def comparator(transient, static, parameters, static_parameters):
    """The comparator's parameters. The offset and hysteresis come from the static trips; the preamp's time
    constant and limit and the pair ratio from the edges of every period, as those with which the model's preamp,
    run on the deck's own inputs, times every edge with one delay for each direction. The pair ratio starts from
    the ramp's level at PWM's falling edge against FF less FD with VC held. The fit and the static trips depend on
    each other, so both are made twice."""
    count, ratio_count = int(parameters["periods"]), int(parameters["ratio_periods"])
    time = transient.time
    ramp_value, control = vector(transient, "v(ramp)").real, vector(transient, "v(vc)").real
    feedforward, derivative = vector(transient, "v(ff)").real, vector(transient, "v(fd)").real
    rises, falls = _pwm_edges(transient, count)

    levels = np.interp(falls[:ratio_count], time, ramp_value) - np.interp(falls[:ratio_count], time, control)
    inputs = np.interp(falls[:ratio_count], time, feedforward - derivative)
    if np.ptp(inputs) < 0.3:
        raise BenchError("comparator deck: FF's levels span too little to give the pair ratio")
    ratio = float(np.polyfit(inputs, levels, 1)[0])
    reference = measure.average(time, derivative, FIRST_PERIOD, FIRST_PERIOD + count * PERIOD)

    ramp_pair = control - ramp_value
    lags = {"rise": 0.0, "fall": 0.0}
    for _ in range(2):
        trips = _static_trips(static, lags)

        def offset_and_hysteresis(ratio):
            middles = [trip[0] - static_parameters["ramp_level"] + ratio * (trip[1] - trip[2]) for trip in trips]
            return (middles[0] + middles[1]) / 2, middles[0] - middles[1]

        offset, hysteresis = offset_and_hysteresis(ratio)
        if hysteresis <= 0:
            raise BenchError(f"comparator static deck: the trips show {hysteresis * 1e3:.4g} mV of hysteresis")

        def delays(values):
            preamp_time, limit, pair_ratio = values
            offset, _ = offset_and_hysteresis(pair_ratio)
            edges = preamp_edges(time, ramp_pair, pair_ratio * (feedforward - derivative) - offset, preamp_time, limit,
                                 hysteresis)
            found = []
            for direction, observed in (("rise", rises), ("fall", falls)):
                moments = np.array([moment for moment, kind in edges if kind == direction])
                for edge in observed:
                    earlier = moments[moments < edge]
                    found.append(edge - earlier[-1] if len(earlier) else math.inf)
            return np.array(found[:count]), np.array(found[count:])

        def residuals(values):
            rise, fall = delays(values)
            if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
                return np.full(2 * count, PERIOD / 1e-9)
            return np.concatenate([rise - rise.mean(), fall - fall.mean()]) / 1e-9

        best = min((optimize.least_squares(residuals, (*start, ratio), x_scale=(1e-9, 0.1, 0.01), diff_step=1e-3,
                                           bounds=((0.05e-9, hysteresis, 0.5 * ratio), (10e-9, 3.0, 1.5 * ratio)))
                    for start in PREAMP_STARTS), key=lambda result: result.cost)
        preamp_time, limit, ratio = (float(value) for value in best.x)
        offset, hysteresis = offset_and_hysteresis(ratio)
        rise, fall = delays(best.x)
        lags = {"rise": preamp_time + rise.mean(), "fall": preamp_time + fall.mean()}
    spread = float(np.abs(best.fun).max()) * 1e-9
    if spread > FIT_TOLERANCE:
        raise BenchError(f"comparator deck: the model's preamp leaves an edge {spread * 1e9:.3g} ns from the "
                         f"block's, more than {FIT_TOLERANCE * 1e9:.3g} ns")

    threshold = control + ratio * (feedforward - derivative) - offset
    try:
        ramp_delays, reset_delays = [], []
        for index, (rise_at, fall_at) in enumerate(zip(rises, falls)):
            start = FIRST_PERIOD + index * PERIOD
            difference = ramp_value - threshold
            ramp_delays.append(fall_at - measure.crossing(time, difference, 0, "rise", rise_at, fall_at))
            reset_delays.append(rise_at - measure.crossing(time, difference, 0, "fall", start - PERIOD / 4, rise_at))
    except measure.MeasureError as error:
        raise BenchError(f"comparator deck: {error}") from None
    return {"pair_ratio": ratio, "derivative_reference": reference, "comparator_offset": offset,
            "comparator_hysteresis": hysteresis, "preamp_time": preamp_time, "preamp_limit": limit,
            "trigger_delay_rise": float(rise.mean()), "trigger_delay_fall": float(fall.mean())}, {
            "comparator_delay": float(np.mean(ramp_delays)), "comparator_delay_reset": float(np.mean(reset_delays)),
            "comparator_fit": spread}


def driver(transient, parameters, supply):
    """Delays from PWM to LX at mid-swing, the gap between the gates at their thresholds, and each switch's resistance
    in the middle of its conduction, averaged over the periods read."""
    time = transient.time
    get = {name: vector(transient, name).real for name in
           ("v(pwm)", "v(gp)", "v(gn)", "v(lx)", "v(vddp)", "v(vssp)", "v(vtn)", "v(vtp)", "i(vlx)")}
    half = supply / 2
    first, count = parameters["first_period"], int(parameters["periods"])
    gate_n = get["v(gn)"] - get["v(vssp)"]
    gate_p = get["v(vddp)"] - get["v(gp)"]
    threshold_n = measure.average(time, get["v(vtn)"] - get["v(vssp)"], first, time[-1])
    threshold_p = measure.average(time, get["v(vddp)"] - get["v(vtp)"], first, time[-1])
    found = {name: [] for name in ("driver_delay_rise", "driver_delay_fall", "dead_time_rise", "dead_time_fall",
                                   "pmos_resistance", "nmos_resistance")}
    try:
        for start in first + PERIOD * np.arange(count):
            middle, stop = start + PERIOD / 2, start + PERIOD
            pwm_rise = measure.crossing(time, get["v(pwm)"], half, "rise", start, middle)
            pwm_fall = measure.crossing(time, get["v(pwm)"], half, "fall", middle, stop)
            found["driver_delay_rise"].append(measure.crossing(time, get["v(lx)"], half, "rise", pwm_rise, middle)
                                              - pwm_rise)
            found["driver_delay_fall"].append(measure.crossing(time, get["v(lx)"], half, "fall", pwm_fall, stop)
                                              - pwm_fall)
            n_off = measure.crossing(time, gate_n, threshold_n, "fall", start, middle)
            found["dead_time_rise"].append(measure.crossing(time, gate_p, threshold_p, "rise", n_off, middle) - n_off)
            p_off = measure.crossing(time, gate_p, threshold_p, "fall", middle, stop)
            found["dead_time_fall"].append(measure.crossing(time, gate_n, threshold_n, "rise", p_off, stop) - p_off)
            high, low = (np.interp(start + moment, time, get["v(lx)"]) for moment in (7e-9, 17e-9))
            rail_p, current_on = (np.interp(start + 7e-9, time, get[name]) for name in ("v(vddp)", "i(vlx)"))
            rail_n, current_off = (np.interp(start + 17e-9, time, get[name]) for name in ("v(vssp)", "i(vlx)"))
            found["pmos_resistance"].append((rail_p - high) / current_on)
            found["nmos_resistance"].append((rail_n - low) / current_off)
    except measure.MeasureError as error:
        raise BenchError(f"driver: {error}") from None
    return {name: float(np.mean(values)) for name, values in found.items()}


def crossings(time, value, level):
    """Every crossing of level, as (time, 'rise' or 'fall'), in order."""
    above = value >= level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        moment = time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])
        found.append((float(moment), "rise" if above[i + 1] else "fall"))
    return found


def _decisions(transient):
    """ENV less FB, and the comparator's decisions as its output crosses half of VDDA."""
    time = transient.time
    difference = vector(transient, "v(env)").real - vector(transient, "v(fb)").real
    half = measure.average(time, vector(transient, "v(vdda)").real) / 2
    return difference, crossings(time, vector(transient, "v(xbangbang.on)").real, half)


TRIP_SEQUENCE = ["rise", "fall", "rise", "fall", "rise"]
# ENV less FB moves linearly over the 5 ns before each decision of the trip deck.
RATE_SPAN = 5e-9


def bangbang_trip(transient, parameters):
    """ENV less FB and its rate at the comparator's decisions: on from a slow approach, on again at the lifted trip
    point within a hold-off, off from a slow retreat, and on at the end of the next hold-off at a level between the
    two trip points, whose time from the turn-off is the hold-off."""
    time = transient.time
    difference, events = _decisions(transient)
    if [direction for _, direction in events] != TRIP_SEQUENCE:
        raise BenchError("bang-bang trip deck: the comparator turned " + (", ".join(
            "on" if direction == "rise" else "off" for _, direction in events) or "never on")
                         + ", where the sweep expects on, off, on, off, on")
    (on, _), _, (lifted, _), (off, _), (held, _) = events
    if held < parameters["hold_test_at"]:
        raise BenchError(f"bang-bang trip deck: the block turned on before the hold-off test level of "
                         f"{parameters['hold_test'] * 1e3:.4g} mV was reached, so the lifted trip point lies below it")

    def reading(moment):
        before, at = np.interp([moment - RATE_SPAN, moment], time, difference)
        return float(at), float((at - before) / RATE_SPAN)

    return {"on": reading(on), "lifted": reading(lifted), "off": reading(off), "hold": held - off}


def _lag(time, difference, reading, rate, direction, start, decided):
    """The lag from ENV less FB crossing the point that a sweep at rate would read as reading, to the decision. With
    the step's own rate fast at the crossing, the point lies rate times the lag from the reading."""
    crossed = measure.crossing(time, difference, reading, direction, start)
    fast = (np.interp(crossed + 0.5e-9, time, difference) - np.interp(crossed - 0.5e-9, time, difference)) / 1e-9
    return (decided - crossed) / (1 - rate / fast)


# The array current is read 150 ns after it crosses 40 mA, or 5 ns before it turns off if that comes first, as in the
# bang-bang bench (R5).
CURRENT_LEVEL, CURRENT_AFTER, CURRENT_BEFORE_OFF = 40e-3, 150e-9, 5e-9


def bangbang(trip, transient):
    """The bang-bang parameters from the trip deck's readings and the envelope step into the output capacitor.

    The step gives the array current as the output nears 2.1 V, the comparator's lag from ENV less FB crossing each
    reading to its decision, and the time from each decision to half the current. The model adds one delay to every
    crossing, so each reading is taken back by its rate times the lag, and the hold-off is shortened to match."""
    time = transient.time
    current = vector(transient, "i(vsense)").real
    difference, events = _decisions(transient)
    directions = [direction for _, direction in events]
    if directions[:2] != ["rise", "fall"]:
        raise BenchError("bang-bang current deck: the comparator did not turn on and then off during the step")
    decided_on, decided_off = events[0][0], events[1][0]
    (on, on_rate), (lifted, lifted_rate), (off, off_rate) = trip["on"], trip["lifted"], trip["off"]
    try:
        started = measure.crossing(time, current, CURRENT_LEVEL, "rise")
        try:
            stopped = measure.crossing(time, current, CURRENT_LEVEL, "fall", started)
        except measure.MeasureError:
            stopped = math.inf
        value = float(np.interp(min(started + CURRENT_AFTER, stopped - CURRENT_BEFORE_OFF), time, current))
        lag_on = _lag(time, difference, on, on_rate, "rise", 0, decided_on)
        lag_off = _lag(time, difference, off, off_rate, "fall", decided_on, decided_off)
        switch_on = measure.crossing(time, current, value / 2, "rise") - decided_on
        switch_off = measure.crossing(time, current, value / 2, "fall", decided_on) - decided_off
    except measure.MeasureError as error:
        raise BenchError(f"bang-bang current deck: {error}") from None
    offset = on - on_rate * lag_on
    release = off - off_rate * lag_off
    delay_on, delay_off = lag_on + switch_on, lag_off + switch_off
    delay = (delay_on + delay_off) / 2
    return {
        "bangbang_offset": offset,
        "bangbang_hysteresis": offset - release,
        "bangbang_delay": delay,
        "bangbang_current": value,
        "bangbang_hold_off": trip["hold"] + lag_off + switch_on - 2 * delay,
        "bangbang_hold_lift": lifted - lifted_rate * lag_on - offset,
    }, {"bangbang_delay_on": delay_on, "bangbang_delay_off": delay_off}


def _averaged(time, output, stop):
    try:
        return measure.sliding_average(time, output, PERIOD, PERIOD, stop)
    except measure.MeasureError as error:
        raise BenchError(f"averaged output: {error}") from None


def rise(time, output, at, stop, high):
    """10 to 90 % of the output averaged over each switching period, as the step deck's rise_ns."""
    averaged_time, averaged = _averaged(time, output, stop)
    try:
        return post._rise(None, averaged_time, averaged, at, stop, high)[0]
    except measure.MeasureError as error:
        raise BenchError(f"rise: {error}") from None


def overshoot(time, output, at, stop, low, high):
    """How far the output averaged over each switching period rises above high from the step to stop, in percent
    of the step, and never below zero."""
    averaged_time, averaged = _averaged(time, output, stop)
    after = averaged[averaged_time >= at]
    if not len(after):
        raise BenchError("overshoot: the run ends before the step")
    return max(0.0, 100 * float(after.max() - high) / (high - low))


def plateau(time, output, at, high):
    """The mean of the output averaged over each switching period, less high, from 300 to 580 ns after the step."""
    start, stop = at + PLATEAU_WINDOW[0], at + PLATEAU_WINDOW[1]
    averaged_time, averaged = _averaged(time, output, stop)
    try:
        return measure.average(averaged_time, averaged, start, stop) - high
    except measure.MeasureError as error:
        raise BenchError(f"plateau: {error}") from None


def stability(time, output):
    """Overshoot and settling of the stability deck's step, as its post step reads them."""
    band = 0.01 * (STABILITY_HIGH - STABILITY_LOW)
    averaged_time, averaged = _averaged(time, output, STABILITY_STOP)
    try:
        before = averaged[(averaged_time > STABILITY_AT - 100e-9) & (averaged_time <= STABILITY_AT)].mean()
        final = measure.final_value(averaged_time, averaged, STABILITY_STOP, post.SETTLED_WINDOW, band / 4, band)
        return (measure.overshoot(averaged_time, averaged, before, final, STABILITY_AT, STABILITY_STOP),
                measure.settling_time(averaged_time, averaged, final, band, STABILITY_AT, STABILITY_STOP))
    except measure.MeasureError as error:
        raise BenchError(f"the model's stability step: {error}") from None


# model

def step_envelope(time):
    return np.interp(time, [0, STEP_AT, STEP_AT + STEP_EDGE], [STEP_LOW, STEP_LOW, STEP_HIGH])


def stability_envelope(time):
    return np.interp(time, [0, STABILITY_AT, STABILITY_AT + STEP_EDGE], [STABILITY_LOW, STABILITY_LOW, STABILITY_HIGH])


def two_tone(time):
    """Two tones 1 MHz apart, between 0.6 and 2.2 V."""
    return 0.6 + 1.6 * np.abs(np.cos(np.pi * 1e6 * np.asarray(time, dtype=float)))


def parameter_text(values, corner, temperature=""):
    """The model's parameter file, one name and value in SI units a line, in the contract's order."""
    missing = [name for name, _, _ in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    bad = [name for name, _, _ in PARAMETERS if not np.isfinite(values[name])]
    if bad:
        raise BenchError(f"{', '.join(bad)} not a finite number")
    at = f"{corner}, {temperature} C" if temperature else corner
    lines = [f"# Model parameters at {at}, from the model bench's block simulations"]
    lines += [f"{name} {values[name]:.8g}" for name, _, _ in PARAMETERS]
    return "\n".join(lines) + "\n"


def read_model_output(path):
    """The model's CSV as one array a column."""
    try:
        lines = Path(path).read_text().strip().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    columns = [word.strip() for word in lines[0].split(",")]
    if columns != MODEL_COLUMNS:
        raise BenchError(f"{path}: columns {','.join(columns)}, where the contract gives {','.join(MODEL_COLUMNS)}")
    try:
        data = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(MODEL_COLUMNS):
        raise BenchError(f"{path}: fewer than two rows, or rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(MODEL_COLUMNS)}


def check_envelope(run, expected, name):
    deviation = float(np.abs(run["envelope"] - expected(run["time"])).max())
    if deviation > ENVELOPE_TOLERANCE:
        raise BenchError(f"the model's {name} envelope departs from the contract's by {deviation * 1e3:.4g} mV")


def two_tone_rms(run):
    error = run["output"] - two_tone(run["time"])
    try:
        return math.sqrt(measure.average(run["time"], error ** 2, TWO_TONE_START, TWO_TONE_STOP))
    except measure.MeasureError as error:
        raise BenchError(f"two-tone run: {error}") from None


def model_binary():
    """The model, brought up to date by make. The corners run at once, so the build holds a lock."""
    MODEL.parent.mkdir(parents=True, exist_ok=True)
    with open(MODEL.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["make", "--no-print-directory", "model-binary"], cwd=ROOT, stdout=sys.stderr,
                              stderr=sys.stderr)
        if done.returncode != 0 or not MODEL.exists():
            raise BenchError(f"make model-binary failed (exit status {done.returncode})")
    return MODEL


def run_model(corner, binary, parameters, envelope, bangbang, start, stop, name):
    out = corner.folder / f"{name}.csv"
    out.unlink(missing_ok=True)
    command = [str(binary), "--params", str(parameters), "--envelope", envelope, "--bangbang", str(bangbang),
               "--start", f"{start:g}", "--stop", f"{stop:g}", "--out", str(out)]
    with open(corner.folder / f"{name}.log", "w") as log:
        done = subprocess.run(command, cwd=corner.folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the model failed on {name} (exit status {done.returncode}), see {name}.log")
    return read_model_output(out)


# stages

def blocks(corner):
    """Every parameter of the contract from the block decks, one ngspice at a time, and the block figures printed
    beside them."""
    values = {"supply": corner.supply}
    simulate(corner, "model_devices")
    values |= devices(read(corner, "model_devices_op", "operating"), read(corner, "model_devices_ac", "ac"))
    parameters = simulate(corner, "model_ota")
    values |= ota(read(corner, "model_ota_dc", "dc"), read(corner, "model_ota_ac", "ac"),
                  read(corner, "model_ota_tran", "transient", 90e-9), parameters)
    values |= ota_recovery(read(corner, "model_ota_recovery", "transient", parameters["recovery_stop"]), parameters,
                           values)
    parameters = simulate(corner, "model_ramp")
    values |= ramp(read(corner, "model_ramp", "transient", 225e-9), parameters)
    parameters = simulate(corner, "model_comparator")
    static_parameters = simulate(corner, "model_comparator_static")
    found, printed = comparator(read(corner, "model_comparator", "transient", 160e-9),
                                read(corner, "model_comparator_static", "transient", static_parameters["sweep_stop"]),
                                parameters, static_parameters)
    values |= found
    parameters = simulate(corner, "model_driver")
    values |= driver(read(corner, "model_driver", "transient", 80e-9), parameters, corner.supply)
    parameters = simulate(corner, "model_bangbang_trip")
    trip = bangbang_trip(read(corner, "model_bangbang_trip", "transient", 1550e-9), parameters)
    simulate(corner, "model_bangbang_current")
    found, delays = bangbang(trip, read(corner, "model_bangbang_current", "transient", 600e-9))
    values |= found
    return values, printed | delays


def transistor_step(corner):
    """Rise, overshoot and averaged plateau error of the assisted step on transistors."""
    parameters = simulate(corner, "model_step")
    at, stop, low, high = (parameters[name] for name in ("step_at", "measure_stop", "envelope_low", "envelope_high"))
    if not np.allclose((at, stop, low, high), (STEP_AT, STEP_STOP, STEP_LOW, STEP_HIGH), rtol=1e-9, atol=0):
        raise BenchError("bench/model_step.sp's step_at, measure_stop, envelope_low and envelope_high differ from the "
                         "model's step")
    plot = read(corner, "model_step", "transient", stop)
    bang = vector(plot, "i(l.xboard.xbb.lwire)").real
    if measure.count_turn_ons(plot.time, bang, 0.02, at, stop) < 1:
        raise BenchError("the bang-bang array never turned on during the transistor step")
    output = vector(plot, "v(out)").real
    return {"rise": rise(plot.time, output, at, stop, high), "overshoot": overshoot(plot.time, output, at, stop, low, high),
            "plateau": plateau(plot.time, output, at, high)}


def step_figures(run):
    return {"rise": rise(run["time"], run["output"], STEP_AT, STEP_STOP, STEP_HIGH),
            "overshoot": overshoot(run["time"], run["output"], STEP_AT, STEP_STOP, STEP_LOW, STEP_HIGH),
            "plateau": plateau(run["time"], run["output"], STEP_AT, STEP_HIGH)}


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    spent, stage = {}, "block decks"

    def charge(name):
        spent[name] = cpu_seconds() - sum(spent.values())

    try:
        corner = Corner(os.environ)
        values, printed = blocks(corner)
        charge(stage)
        stage = "transistor step"
        for name, shown, scale in PARAMETERS:
            figure(shown, values[name] * scale)
        for name, shown, scale in BLOCK_FIGURES:
            figure(shown, printed[name] * scale)
        parameters = corner.folder / "model.params"
        parameters.write_text(parameter_text(values, corner.name, corner.temperature))

        transistors = transistor_step(corner)
        charge(stage)
        figure("transistor_rise_ns", 1e9 * transistors["rise"])
        figure("transistor_overshoot_pct", transistors["overshoot"])
        figure("transistor_plateau_mv", 1e3 * transistors["plateau"])

        stage = "model"
        binary = model_binary()
        envelope = corner.folder / "stability_envelope.csv"
        envelope.write_text("time,envelope\n" + "".join(
            f"{moment:.6g},{stability_envelope(moment):.6g}\n" for moment in (0, STABILITY_AT, STABILITY_AT + STEP_EDGE)))
        step = run_model(corner, binary, parameters, "step", 1, 0, STEP_STOP, "model_step_assisted")
        alone = run_model(corner, binary, parameters, "step", 0, 0, STEP_STOP, "model_step_alone")
        tones = run_model(corner, binary, parameters, "two_tone", 1, TWO_TONE_START, TWO_TONE_STOP,
                          "model_two_tone")
        settling = run_model(corner, binary, parameters, str(envelope), 0, 0, STABILITY_STOP, "model_stability")
        charge(stage)
        check_envelope(step, step_envelope, "step")
        check_envelope(alone, step_envelope, "step")
        check_envelope(tones, two_tone, "two-tone")
        check_envelope(settling, stability_envelope, "stability")
        if measure.count_turn_ons(step["time"], step["bangbang_current"], 0.02, STEP_AT, STEP_STOP) < 1:
            raise BenchError("the model's bang-bang source never turned on during the assisted step")
        assisted = step_figures(step)
        figure("model_rise_ns", 1e9 * assisted["rise"])
        figure("model_rise_unassisted_ns", 1e9 * rise(alone["time"], alone["output"], STEP_AT, STEP_STOP, STEP_HIGH))
        figure("model_overshoot_pct", assisted["overshoot"])
        figure("model_plateau_mv", 1e3 * assisted["plateau"])
        figure("rise_error_pct", 100 * abs(assisted["rise"] - transistors["rise"]) / transistors["rise"])
        figure("overshoot_difference_pct", abs(assisted["overshoot"] - transistors["overshoot"]))
        figure("plateau_difference_mv", 1e3 * abs(assisted["plateau"] - transistors["plateau"]))
        figure("two_tone_rms_mv", 1e3 * two_tone_rms(tones))
        settled_overshoot, settle = stability(settling["time"], settling["output"])
        figure("model_stability_overshoot_pct", settled_overshoot)
        figure("model_settle_ns", 1e9 * settle)
    except BenchError as error:
        charge(f"{stage}, failed")
        report_cpu(spent)
        print(f"tuprise.model_bench: {error}", file=sys.stderr)
        return 1
    report_cpu(spent)
    return 0


def report_cpu(spent):
    print("tuprise.model_bench: CPU seconds of ngspice, make and the model, "
          + ", ".join(f"{name} {seconds:.1f}" for name, seconds in spent.items()), file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
