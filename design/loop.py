#!/usr/bin/env python3
"""Averaged model of the Tuprise loop. It places the type-III network, the feedforward and the derivative path,
and predicts the loop's figures at each corner.

Being averaged over the switching period, it cannot show the switching ripple, the subharmonic and the skipped
pulses at low duty (R14), the ripple that the derivative path carries into the comparator, the array's turn-ons
after a step and its hold-off (R15), or the state a whole-loop deck starts from. Its settling and step errors
come from the linear loop and its clamps alone."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm

# board
INDUCTANCE = 470e-9
INDUCTOR_SERIES = 0.5
INDUCTOR_ACROSS = 3e3
CAPACITANCE = 4.7e-9
CAPACITOR_ESR = 20e-3
LOAD = 50.0
PACKAGE = 0.1

PERIOD = 20e-9
ENVELOPE_EDGE = 20e-9
# EN low holds C1F at this fraction of the envelope, from a divider of this size (circuit/compensation.sp)
PRESET_FRACTION = 0.75
PRESET_RESISTANCE = 20e3


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    res: float  # rppd sheet resistance over typical
    cap: float  # cmim capacitance over typical
    delay: float  # PWM comparator input to switch node
    gbw: float  # OTA unity-gain frequency into the network
    switch: float  # switch on-resistance over typical
    ramp: float = 1.0  # ramp amplitude over its typical value, left by the ramp's amplitude loop
    dead: float = 0.5e-9  # dead time on each edge
    locked: bool = True


# Delays, switch resistance and ramp amplitude come from the block benches (comparator, driver, ramp) at each corner.
CORNERS = [
    Corner("tt", 3.3, 1.0, 1.0, 3.4e-9, 150e6, 1.0, 1.0, 0.51e-9),
    Corner("slow_hot", 3.0, 1.1, 1.1, 4.6e-9, 110e6, 1.45, 1.02, 0.70e-9),
    Corner("slow_cold", 3.0, 1.1, 1.1, 4.2e-9, 140e6, 1.15, 1.02, 0.61e-9),
    Corner("fast_cold", 3.6, 0.9, 0.9, 2.8e-9, 190e6, 0.8, 0.98, 0.39e-9),
    # supply against passives, crossed as the specification's ranges allow
    Corner("high_supply_wcs", 3.6, 1.1, 1.1, 3.4e-9, 150e6, 0.9, 1.0, 0.45e-9, False),
    Corner("low_supply_bcs", 3.0, 0.9, 0.9, 4.6e-9, 110e6, 1.45, 1.0, 0.70e-9, False),
]


@dataclasses.dataclass(frozen=True)
class Design:
    # one side of the balanced type-III network; the envelope side is an exact copy
    r1: float = 100e3
    r2: float = 21.26e3
    r3: float = 1.318e3
    c1: float = 7.72e-12
    c2: float = 0.0796e-12
    c3: float = 0.887e-12
    # PWM comparator and its feedforward pair
    ramp_fraction: float = 1 / 4.6  # ramp peak-to-peak over VDDA, held by the ramp's amplitude loop
    pair_ratio: float = 0.543  # feedforward pair over ramp pair transconductance, a resistor ratio
    divider: float = 0.40  # envelope fraction at the feedforward pair
    lead: float = 75e-9  # capacitor across the divider's upper resistor, times that resistor
    derivative: float = 18.7e-9  # output high-pass, RD times CD and CF
    derivative_gain: float = 0.667  # CD over CD and CF, the high-pass gain above its corner
    offset: float = 0.3  # pair_ratio times the high-pass reference, where VC sits at zero error
    duty_low: float = 0.0
    duty_high: float = 0.93
    # OTA
    ota_gain: float = 3000.0
    control_low: float = 0.0
    control_high: float = 1.0
    # power stage and bang-bang source
    switch_p: float = 3.2
    switch_n: float = 2.2
    bang_current: float = 99e-3  # 16 units of 6.2 mA
    bang_threshold: float = 0.08
    bang_hysteresis: float = 0.02
    bang_delay: float = 5e-9


# The network's poles and zeros, as the search below left them (crossover at tt, Hz).
PLACEMENT = {"crossover": 9.35e6, "zero1": 0.970e6, "zero2": 1.771e6, "pole1": 95.0e6, "pole2": 136.2e6}


def place_network(design, crossover, zero1, zero2, pole1, pole2):
    """R2, R3 and the capacitors for these poles and zeros, with R1 kept, scaled for unity loop gain at crossover."""
    w = [2 * math.pi * f for f in (zero1, zero2, pole1, pole2)]
    c3 = (1 / w[1] - 1 / w[3]) / design.r1
    r3 = 1 / (w[3] * c3)

    def build(total):
        c2 = total * w[0] / w[2]
        c1 = total - c2
        return dataclasses.replace(design, r2=1 / (w[0] * c1), r3=r3, c1=c1, c2=c2, c3=c3)

    low, high = 1e-14, 1e-8
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(loop_gain(build(middle), CORNERS[0], crossover)) > 1:
            low = middle
        else:
            high = middle
    return build(math.sqrt(low * high))


def pwm_gain(design, corner):
    """VDDP over the ramp's peak-to-peak."""
    return 1 / (design.ramp_fraction * corner.ramp)


def feedforward_fraction(design, corner):
    return design.pair_ratio * design.divider * pwm_gain(design, corner)


# Frequency domain

def plant(design, corner, s, duty=0.5):
    """Output over the switch node's average."""
    switch = corner.switch * (duty * design.switch_p + (1 - duty) * design.switch_n) + PACKAGE
    series = 1 / (1 / (s * INDUCTANCE + INDUCTOR_SERIES + switch) + 1 / INDUCTOR_ACROSS)
    load = 1 / (1 / LOAD + 1 / (CAPACITOR_ESR + 1 / (s * CAPACITANCE)))
    return load / (series + load)


def controller(design, corner, s):
    """VC over the output, through the output side of the network and the finite OTA."""
    r1, r2, r3 = (corner.res * value for value in (design.r1, design.r2, design.r3))
    c1, c2, c3 = (corner.cap * value for value in (design.c1, design.c2, design.c3))
    y_in = 1 / r1 + 1 / (r3 + 1 / (s * c3))
    y_feedback = 1 / (r2 + 1 / (s * c1)) + s * c2
    gain = design.ota_gain / (1 + s * design.ota_gain / (2 * math.pi * corner.gbw))
    return gain * y_in / (y_in + 1 / r1 + y_feedback + gain * y_feedback)


def high_pass(design, corner, s):
    tau = design.derivative * corner.res * corner.cap
    return s * tau / (1 + s * tau)


def loop_gain(design, corner, frequency):
    s = 2j * math.pi * np.asarray(frequency)
    path = controller(design, corner, s) + design.pair_ratio * design.derivative_gain * high_pass(design, corner, s)
    return pwm_gain(design, corner) * plant(design, corner, s) * np.exp(-s * corner.delay) * path


def margins(design, corner):
    """Crossover (the last fall through unity), phase margin there, and loop gain at 25 MHz."""
    frequency = np.logspace(5, 9, 4000)
    gain = loop_gain(design, corner, frequency)
    above = np.nonzero(np.abs(gain) >= 1)[0]
    at_25 = float(np.abs(loop_gain(design, corner, 25e6)))
    if not len(above) or above[-1] == len(frequency) - 1:
        return math.nan, math.nan, at_25
    index = above[-1]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return float(frequency[index]), float(180 + phase[index]), at_25


# Time domain

class Loop:
    """The averaged loop: linear blocks, exactly discretised, joined by the delay, the clamps and the bang-bang source."""

    def __init__(self, design, corner, step=0.05e-9):
        self.design, self.corner, self.step = design, corner, step
        self.r1, self.r2, self.r3 = (corner.res * value for value in (design.r1, design.r2, design.r3))
        self.c1, self.c2, self.c3 = (corner.cap * value for value in (design.c1, design.c2, design.c3))
        self.tau = design.derivative * corner.res * corner.cap
        self.lead = design.divider * design.lead * corner.res * corner.cap
        self.ramp = corner.vdd / pwm_gain(design, corner)
        self.pole = 2 * math.pi * corner.gbw / design.ota_gain
        self.switch = corner.switch * 0.5 * (design.switch_p + design.switch_n) + PACKAGE
        self.controller_a, self.controller_b = self._discrete(self._controller_derivative, 7, 2)
        self.plant_a, self.plant_b = self._discrete(self._plant_derivative, 2, 2)

    def _discrete(self, derivative, states, inputs):
        zero = np.zeros(states)
        base = derivative(zero, np.zeros(inputs))
        a = np.column_stack([derivative(np.eye(states)[i], np.zeros(inputs)) - base for i in range(states)])
        b = np.column_stack([derivative(zero, np.eye(inputs)[i]) - base for i in range(inputs)])
        block = np.zeros((states + inputs, states + inputs))
        block[:states, :states], block[:states, states:] = a, b
        whole = expm(block * self.step)
        return whole[:states, :states], whole[:states, states:]

    def _controller_derivative(self, x, inputs):
        """States: C1, C2, C3 on the output side, the same on the envelope side, VC. Inputs: output, envelope."""
        c1_out, c2_out, c3_out, c1_env, c2_env, c3_env, vc = x
        output, envelope = inputs
        minus = vc + c2_out
        i3 = (output - c3_out - minus) / self.r3
        i2 = (minus - c1_out - vc) / self.r2
        plus = c2_env
        j3 = (envelope - c3_env - plus) / self.r3
        j2 = (plus - c1_env) / self.r2
        return np.array([
            i2 / self.c1,
            ((output - minus) / self.r1 + i3 - minus / self.r1 - i2) / self.c2,
            i3 / self.c3,
            j2 / self.c1,
            ((envelope - plus) / self.r1 + j3 - plus / self.r1 - j2) / self.c2,
            j3 / self.c3,
            self.pole * (self.design.ota_gain * (plus - minus) - vc),
        ])

    def output(self, current, capacitor, node, bang):
        """The output node, from the inductor current, capacitor voltage, switch node average and bang-bang current."""
        return (capacitor + CAPACITOR_ESR * (current + node / INDUCTOR_ACROSS + bang)) / (
            1 + CAPACITOR_ESR / LOAD + CAPACITOR_ESR / INDUCTOR_ACROSS)

    def _plant_derivative(self, x, inputs):
        """States: inductor current, capacitor voltage. Inputs: switch node average, bang-bang current."""
        current, capacitor = x
        node, bang = inputs
        v = self.output(current, capacitor, node, bang)
        return np.array([
            (node - v - current * (INDUCTOR_SERIES + self.switch)) / INDUCTANCE,
            (current + (node - v) / INDUCTOR_ACROSS + bang - v / LOAD) / CAPACITANCE,
        ])

    def settled(self, envelope):
        """Controller and plant states after regulating this envelope for a long time."""
        design = self.design
        current = envelope / LOAD
        duty = (envelope + current * (INDUCTOR_SERIES + self.switch)) / self.corner.vdd
        vc = duty * self.ramp - design.pair_ratio * design.divider * envelope + design.offset
        half = envelope / 2
        controller = np.array([half - vc, half - vc, envelope - half, half, half, envelope - half, vc])
        return controller, np.array([current, envelope])

    def switch_node(self, duty, current):
        """The switch node's average. The PMOS turns on one dead time after PWM rises, and LX leaves its rail early or
        late on each edge, by one dead time, where the inductor current at that edge is negative."""
        ripple = self.corner.vdd * duty * (1 - duty) * PERIOD / INDUCTANCE
        edges = (current - ripple / 2 < 0) + (current + ripple / 2 < 0)
        high = duty + self.corner.dead / PERIOD * (edges - 1)
        return min(max(high, 0.0), 1.0) * self.corner.vdd

    def enabled(self, envelope):
        """States just after EN rises: the envelope side settled, INN and VC at half the envelope, C1F at the preset
        divider's tap less its drop towards INN through R2, the output at zero."""
        half, tap = envelope / 2, PRESET_FRACTION * envelope
        source = self.corner.res * PRESET_RESISTANCE * PRESET_FRACTION * (1 - PRESET_FRACTION)
        c1 = tap - (tap - half) * source / (source + self.r2)
        controller = np.array([c1 - half, 0.0, -half, half, half, envelope - half, half])
        return controller, np.zeros(2)

    def run(self, envelope, duration, bang=False, start=None, states=None):
        """Times, output, envelope and bang-bang current on a grid of self.step."""
        design, corner = self.design, self.corner
        count = int(round(duration / self.step))
        times = np.arange(count) * self.step
        env = np.array([envelope(t) for t in times])
        controller, plant = states or self.settled(env[0] if start is None else start)
        delay = int(round(corner.delay / self.step))
        bang_delay = int(round(design.bang_delay / self.step))
        duties = np.zeros(count + delay)
        decisions = np.zeros(count + bang_delay, dtype=bool)
        output = np.empty(count)
        bang_current = np.zeros(count)
        high_pass_state = lead_state = node = 0.0
        on = False
        decay_high_pass = math.exp(-self.step / self.tau)
        decay_lead = math.exp(-self.step / self.lead) if self.lead > 0 else 0.0
        for n in range(count):
            output[n] = v = self.output(plant[0], plant[1], node, bang_current[n - 1] if n else 0.0)
            controller = self.controller_a @ controller + self.controller_b @ np.array([v, env[n]])
            vc = min(max(controller[6], design.control_low), design.control_high)
            controller[6] = vc
            if n:
                high_pass_state = high_pass_state * decay_high_pass + output[n] - output[n - 1]
                lead_state = lead_state * decay_lead + env[n] - env[n - 1]
            feedforward = design.divider * env[n] + (1 - design.divider) * lead_state
            effective = vc - design.offset + design.pair_ratio * (feedforward - design.derivative_gain * high_pass_state)
            duty = min(max(effective / self.ramp, design.duty_low), design.duty_high)
            duties[n + delay] = duty
            if n < delay:
                duties[n] = duty
            gap = env[n] - v
            if bang and not on and gap > design.bang_threshold:
                on = True
            elif on and gap < design.bang_threshold - design.bang_hysteresis:
                on = False
            decisions[n + bang_delay] = on
            bang_current[n] = design.bang_current * decisions[n]
            node = self.switch_node(duties[n], plant[0])
            plant = self.plant_a @ plant + self.plant_b @ np.array([node, bang_current[n]])
        return times, output, env, bang_current


def ramp_envelope(start, stop, at, edge=ENVELOPE_EDGE):
    def envelope(t):
        return start + (stop - start) * min(max((t - at) / edge, 0.0), 1.0)
    return envelope


def sine_envelope(low, high, frequency):
    def envelope(t):
        return (low + high) / 2 - (high - low) / 2 * math.cos(2 * math.pi * frequency * t)
    return envelope


def step_figures(times, output, start, stop, at):
    """Overshoot in percent of the step and 1 % settling in ns after the envelope edge starts."""
    after = times >= at
    overshoot = 100 * (output[after].max() - stop) / (stop - start)
    outside = np.nonzero(after & (np.abs(output - stop) > 0.01 * abs(stop - start)))[0]
    return overshoot, 1e9 * (times[outside[-1]] - at) if len(outside) else 0.0


def rise_time(times, output, start, stop):
    low, high = start + 0.1 * (stop - start), start + 0.9 * (stop - start)
    if output.max() < high:
        return math.nan
    return 1e9 * (times[np.argmax(output >= high)] - times[np.argmax(output >= low)])


def evaluate(design, corner, step=0.05e-9):
    crossover, margin, gain_25 = margins(design, corner)
    loop = Loop(design, corner, step)
    at = 0.1e-6
    times, output, _, _ = loop.run(ramp_envelope(1.4, 1.9, at), 1.2e-6)
    overshoot, settle = step_figures(times, output, 1.4, 1.9, at)
    times, output, _, current = loop.run(ramp_envelope(0.6, 2.2, at), 0.8e-6, bang=True)
    rise = rise_time(times, output, 0.6, 2.2)
    turn_ons = int(np.count_nonzero(np.diff((current > 0).astype(int)) == 1))
    times, output, _, _ = loop.run(ramp_envelope(0.6, 2.2, at), 0.8e-6)
    unassisted = rise_time(times, output, 0.6, 2.2)
    times, output, env, _ = loop.run(sine_envelope(0.8, 2.2, 1e6), 2.0e-6)
    window = times >= 1.0e-6
    sine = 1e3 * float(np.abs(output[window] - env[window]).max())
    times, output, _, _ = loop.run(lambda t: 1.65, 3.0e-6, states=loop.enabled(1.65))
    outside = np.nonzero(np.abs(output - 1.65) > 0.02 * 1.65)[0]
    startup = 1e9 * times[outside[-1]] if len(outside) else 0.0
    return {
        "pwm_gain": pwm_gain(design, corner),
        "feedforward": feedforward_fraction(design, corner),
        "crossover_mhz": crossover / 1e6,
        "phase_margin_deg": margin,
        "gain_25mhz": gain_25,
        "overshoot_pct": overshoot,
        "settle_ns": settle,
        "rise_ns": rise,
        "rise_unassisted_ns": unassisted,
        "bang_turn_ons": turn_ons,
        "sine_error_mv": sine,
        "startup_ns": startup,
        "startup_peak_v": float(output.max()),
    }


def table(design, corners, step=0.05e-9):
    names = list(evaluate(design, corners[0], step))
    lines = ["corner".ljust(16) + "".join(f"{name:>19}" for name in names)]
    for corner in corners:
        figures = evaluate(design, corner, step)
        lines.append(corner.name.ljust(16) + "".join(f"{figures[name]:>19.4g}" for name in names))
    return "\n".join(lines)


def search(design, evaluations):
    """Refine the placement and the feedforward, lead and derivative against the rows, worst corner first."""
    from scipy.optimize import minimize

    keys = ["crossover", "zero1", "zero2", "pole1", "pole2"]

    def build(logs):
        values = np.exp(logs)
        placed = dict(zip(keys, values[:5]))
        changed = dataclasses.replace(design, derivative=values[5], pair_ratio=values[6], lead=values[7])
        return place_network(changed, **placed)

    def cost(logs):
        candidate = build(logs)
        worst = []
        for corner in CORNERS:
            figures = evaluate(candidate, corner, 0.1e-9)
            margin = figures["phase_margin_deg"]
            worst.append(max(figures["overshoot_pct"] / 12, figures["settle_ns"] / 850, figures["sine_error_mv"] / 55,
                             figures["startup_ns"] / 1500, figures["gain_25mhz"] / 0.45, 50 / margin if margin > 0 else 9))
        return max(worst)

    start = np.log([PLACEMENT[key] for key in keys] + [design.derivative, design.pair_ratio, design.lead])
    result = minimize(cost, start, method="Nelder-Mead", options={"maxfev": evaluations, "xatol": 1e-3, "fatol": 1e-3})
    return build(result.x), dict(zip(keys + ["derivative", "pair_ratio", "lead"], np.exp(result.x)))


def plots(design, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.logspace(5, 8.5, 600)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS[:4]:
        gain = loop_gain(design, corner, frequency)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=corner.name)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8)
    magnitude.set_title("Loop gain, averaged model (design/loop.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(folder) / "loop_gain.png", dpi=90)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS[:4]:
        times, output, env, _ = Loop(design, corner).run(ramp_envelope(1.4, 1.9, 0.1e-6), 1.2e-6)
        axis.plot(times * 1e9, output, label=corner.name)
    axis.plot(times * 1e9, env, color="grey", linewidth=0.8, label="envelope")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output (V)")
    axis.set_title("1.4 to 1.9 V step, averaged model (design/loop.py)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(folder) / "loop_step.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--search", type=int, metavar="EVALUATIONS", help="refine the design first, with this many evaluations")
    parser.add_argument("--plots", metavar="FOLDER", help="write loop_gain.png and loop_step.png here")
    args = parser.parse_args(argv)
    design = Design()
    if args.search:
        design, found = search(design, args.search)
        print("placement and paths:", ", ".join(f"{key} {value:.4g}" for key, value in found.items()))
    print("network, one side: " + ", ".join(f"{name} {getattr(design, name):.4g}" for name in ("r1", "r2", "r3", "c1", "c2", "c3")))
    corners = [corner for corner in CORNERS if not args.corner or corner.name in args.corner]
    print(table(design, corners))
    print("not shown, being averaged: switching ripple, subharmonic and skipped pulses, the derivative path's ripple, "
          "the array's turn-ons after a step and its hold-off, the decks' starting state")
    if args.plots:
        plots(design, args.plots)
    return 0


if __name__ == "__main__":
    sys.exit(main())
