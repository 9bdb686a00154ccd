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
    ("ota_slew", "ota_slew_v_per_us", 1e-6),
    ("control_low", "control_low_v", 1),
    ("control_high", "control_high_v", 1),
    ("ramp_low", "ramp_low_v", 1),
    ("ramp_high", "ramp_high_v", 1),
    ("pair_ratio", "pair_ratio", 1),
    ("derivative_reference", "derivative_reference_v", 1),
    ("comparator_delay", "comparator_delay_ns", 1e9),
    ("comparator_delay_reset", "comparator_delay_reset_ns", 1e9),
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

# The model holds the netlist's rppd and cmim at their tt values, so each scale is the device deck's resistor or
# capacitor over its value at tt (this bench's device deck, run by signoff sim at tt).
RESISTOR_AT_TT = 98.829e3
CAPACITOR_AT_TT = 3.86385e-12

# the model's runs
STEP_AT, STEP_STOP, STEP_LOW, STEP_HIGH, STEP_EDGE = 0.3e-6, 0.6e-6, 0.6, 2.2, 20e-9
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


# The model's OTA has one pole, so its unity-gain frequency is taken as the gain-bandwidth product at the loop's
# crossover. The Miller zero near 55 MHz flattens the gain above it and puts the gain's own crossing of 1 near
# 430 MHz at tt, which would give the model more than twice the gain at crossover.
GAIN_BANDWIDTH_AT = 10e6


def _gain_bandwidth(frequency, magnitude):
    if not frequency[0] <= GAIN_BANDWIDTH_AT <= frequency[-1]:
        raise BenchError(f"the OTA's AC run does not reach {GAIN_BANDWIDTH_AT / 1e6:.4g} MHz")
    logarithm = np.interp(math.log(GAIN_BANDWIDTH_AT), np.log(frequency), np.log(magnitude))
    return GAIN_BANDWIDTH_AT * math.exp(logarithm)


def _slew(time, value, initial, final, start, stop):
    """Slew over 20 to 80 % of a transition."""
    try:
        spent = measure.transition_time(time, value, initial, final, start, stop, 0.2, 0.8)
    except measure.MeasureError as error:
        raise BenchError(f"VC: {error}") from None
    return 0.6 * abs(final - initial) / spent


def ota(limits, alternating, transient, parameters):
    """The OTA's limits with its inputs forced apart, its gain from INP less INN to VC in the networks, and VC's
    slew from the start to the low limit after the envelope falls and from there to the high limit after it rises."""
    low, high = (float(value) for value in sorted(vector(limits, "v(vc_alone)").real[[0, -1]]))
    frequency = vector(alternating, "frequency").real
    gain = np.abs(vector(alternating, "v(vc)") / (vector(alternating, "v(xfixture.inp)")
                                                   - vector(alternating, "v(xfixture.inn)")))
    time, control = transient.time, vector(transient, "v(vc)").real
    fall_at, rise_at = 10e-9, parameters["rise_at"]
    start = float(np.interp(fall_at, time, control))
    bottom = float(np.interp(rise_at, time, control))
    # The OTA bench takes the slower direction.
    slew = min(_slew(time, control, start, low, fall_at, rise_at), _slew(time, control, bottom, high, rise_at, time[-1]))
    return {"ota_gain": float(gain[0]), "ota_unity": _gain_bandwidth(frequency, gain), "ota_slew": slew,
            "control_low": low, "control_high": high}


BOTTOM_WINDOW = 4e-9


def ramp(transient, parameters):
    """The ramp's top just before each clock edge and its least value within 4 ns after it, as the ramp amplitude
    bench reads them."""
    time, value = transient.time, vector(transient, "v(ramp)").real
    edges = parameters["first_edge"] + PERIOD * np.arange(int(parameters["periods"]))
    tops = np.interp(edges + PERIOD, time, value)
    bottoms = [value[(time >= edge) & (time <= edge + BOTTOM_WINDOW)].min() for edge in edges]
    return {"ramp_low": float(np.mean(bottoms)), "ramp_high": float(tops.mean())}


def _first_crossing(time, value, level, start, stop):
    """The first crossing of level within the window, away from the side it starts on."""
    side = np.interp(start, time, value) > level
    try:
        return measure.crossing(time, value, level, "fall" if side else "rise", start, stop)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


# The comparator deck's periods from 20 and 40 ns have FF at its low and its high level. Each begins with the ramp's
# reset, and its PWM edge on the rising ramp is searched from 4 ns in.
COMPARATOR_PERIODS = (20e-9, 40e-9)
RESET_WINDOW, EDGE_SEARCH = 4e-9, 4e-9


def comparator(transient):
    """pair_ratio from the ramp's level at the PWM edge for two levels of FF. The delays run from the ramp's crossing
    of VC + pair_ratio (FF - FD), rising and in the reset, to the PWM edge, so the rising one takes in the
    comparator's offset at the ramp's slope."""
    time = transient.time
    ramp_value, pwm = vector(transient, "v(ramp)").real, vector(transient, "v(pwm)").real
    feedforward, derivative = vector(transient, "v(ff)").real, vector(transient, "v(fd)").real
    control = float(vector(transient, "v(vc)").real.mean())
    half = measure.average(time, vector(transient, "v(vdda)").real) / 2
    reference = measure.average(time, derivative, COMPARATOR_PERIODS[0], COMPARATOR_PERIODS[-1] + PERIOD)
    edges = [_first_crossing(time, pwm, half, start + EDGE_SEARCH, start + PERIOD) for start in COMPARATOR_PERIODS]
    levels = np.interp(edges, time, ramp_value)
    inputs = np.interp(edges, time, feedforward) - reference
    if abs(inputs[1] - inputs[0]) < 0.1:
        raise BenchError("the comparator deck's FF levels lie too close to give the pair ratio")
    ratio = float((levels[1] - levels[0]) / (inputs[1] - inputs[0]))
    delays, resets = [], []
    try:
        for start, edge, difference in zip(COMPARATOR_PERIODS, edges, inputs):
            threshold = control + ratio * difference
            delays.append(edge - measure.crossing(time, ramp_value, threshold, "rise", start, start + PERIOD))
            fallen = measure.crossing(time, ramp_value, threshold, "fall", start, start + RESET_WINDOW)
            resets.append(measure.crossing(time, pwm, half, "rise", fallen, start + RESET_WINDOW + EDGE_SEARCH) - fallen)
    except measure.MeasureError as error:
        raise BenchError(f"comparator deck: {error}") from None
    return {"pair_ratio": ratio, "derivative_reference": reference, "comparator_delay": float(np.mean(delays)),
            "comparator_delay_reset": float(np.mean(resets))}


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


def rise(time, output, at, stop, high):
    """10 to 90 % of the output averaged over each switching period, as the step deck's rise_ns."""
    try:
        averaged_time, averaged = measure.sliding_average(time, output, PERIOD, PERIOD, stop)
        return post._rise(None, averaged_time, averaged, at, stop, high)[0]
    except measure.MeasureError as error:
        raise BenchError(f"rise: {error}") from None


# model

def step_envelope(time):
    return np.interp(time, [0, STEP_AT, STEP_AT + STEP_EDGE], [STEP_LOW, STEP_LOW, STEP_HIGH])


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
    """Every parameter of the contract from the block decks, one ngspice at a time."""
    values = {"supply": corner.supply}
    simulate(corner, "model_devices")
    values |= devices(read(corner, "model_devices_op", "operating"), read(corner, "model_devices_ac", "ac"))
    parameters = simulate(corner, "model_ota")
    values |= ota(read(corner, "model_ota_dc", "dc"), read(corner, "model_ota_ac", "ac"),
                  read(corner, "model_ota_tran", "transient", 90e-9), parameters)
    parameters = simulate(corner, "model_ramp")
    values |= ramp(read(corner, "model_ramp", "transient", 223e-9), parameters)
    simulate(corner, "model_comparator")
    values |= comparator(read(corner, "model_comparator", "transient", 62e-9))
    parameters = simulate(corner, "model_driver")
    values |= driver(read(corner, "model_driver", "transient", 80e-9), parameters, corner.supply)
    parameters = simulate(corner, "model_bangbang_trip")
    trip = bangbang_trip(read(corner, "model_bangbang_trip", "transient", 1550e-9), parameters)
    simulate(corner, "model_bangbang_current")
    found, delays = bangbang(trip, read(corner, "model_bangbang_current", "transient", 600e-9))
    values |= found
    return values, delays


def transistor_step(corner):
    parameters = simulate(corner, "model_step")
    at, stop, high = parameters["step_at"], parameters["measure_stop"], parameters["envelope_high"]
    plot = read(corner, "model_step", "transient", stop)
    bang = vector(plot, "i(l.xboard.xbb.lwire)").real
    if measure.count_turn_ons(plot.time, bang, 0.02, at, stop) < 1:
        raise BenchError("the bang-bang array never turned on during the transistor step")
    return rise(plot.time, vector(plot, "v(out)").real, at, stop, high)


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
        values, delays = blocks(corner)
        charge(stage)
        stage = "transistor step"
        for name, printed, scale in PARAMETERS:
            figure(printed, values[name] * scale)
        figure("bangbang_delay_on_ns", 1e9 * delays["bangbang_delay_on"])
        figure("bangbang_delay_off_ns", 1e9 * delays["bangbang_delay_off"])
        parameters = corner.folder / "model.params"
        parameters.write_text(parameter_text(values, corner.name, corner.temperature))

        transistors = transistor_step(corner)
        charge(stage)
        figure("transistor_rise_ns", 1e9 * transistors)

        stage = "model"
        binary = model_binary()
        step = run_model(corner, binary, parameters, "step", 1, 0, STEP_STOP, "model_step_assisted")
        alone = run_model(corner, binary, parameters, "step", 0, 0, STEP_STOP, "model_step_alone")
        tones = run_model(corner, binary, parameters, "two_tone", 1, TWO_TONE_START, TWO_TONE_STOP,
                          "model_two_tone")
        charge(stage)
        check_envelope(step, step_envelope, "step")
        check_envelope(alone, step_envelope, "step")
        check_envelope(tones, two_tone, "two-tone")
        if measure.count_turn_ons(step["time"], step["bangbang_current"], 0.02, STEP_AT, STEP_STOP) < 1:
            raise BenchError("the model's bang-bang source never turned on during the assisted step")
        assisted = rise(step["time"], step["output"], STEP_AT, STEP_STOP, STEP_HIGH)
        unassisted = rise(alone["time"], alone["output"], STEP_AT, STEP_STOP, STEP_HIGH)
        figure("model_rise_ns", 1e9 * assisted)
        figure("model_rise_unassisted_ns", 1e9 * unassisted)
        figure("rise_error_pct", 100 * abs(assisted - transistors) / transistors)
        figure("two_tone_rms_mv", 1e3 * two_tone_rms(tones))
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
