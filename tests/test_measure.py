import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from tuprise import measure

CASES = Path(__file__).parent / "cases"


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def piecewise(points, step=0.1e-9):
    points = np.array(points, dtype=float)
    time = np.arange(points[0, 0], points[-1, 0] + step / 2, step)
    return time, np.interp(time, points[:, 0], points[:, 1])


def second_order(data, step=0.05e-9):
    zeta, omega = data["damping"], 2 * math.pi * data["natural_hz"]
    damped = omega * math.sqrt(1 - zeta**2)

    def response(t):
        t = np.maximum(np.asarray(t, dtype=float) - data["start"], 0.0)
        shape = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * t))
        return data["initial"] + (data["final"] - data["initial"]) * shape

    time = np.arange(0.0, data["stop"], step)
    return time, response(time), response


def test_ramp_rise_time():
    data = case("ramp")
    time, value = piecewise(data["points"])
    rise = measure.transition_time(time, value, data["initial"], data["final"])
    assert rise * 1e9 == pytest.approx(data["rise_ns"], abs=0.05)


def test_ramp_crossing_and_no_overshoot():
    data = case("ramp")
    time, value = piecewise(data["points"])
    middle = (data["initial"] + data["final"]) / 2
    assert measure.crossing(time, value, middle, "rise") * 1e9 == pytest.approx(data["crossing_50pct_ns"], abs=0.05)
    assert measure.overshoot(time, value, data["initial"], data["final"]) == pytest.approx(data["overshoot_pct"], abs=1e-9)


def test_ramp_never_falls():
    data = case("ramp")
    time, value = piecewise(data["points"])
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 1.0, "fall")


def test_rising_and_falling_edges_are_not_confused():
    data = case("edges")
    time, value = piecewise(data["points"])
    rise = measure.transition_time(time, value, 0.0, 1.0)
    fall = measure.transition_time(time, value, 1.0, 0.0)
    assert rise * 1e9 == pytest.approx(data["rise_ns"], abs=0.05)
    assert fall * 1e9 == pytest.approx(data["fall_ns"], abs=0.05)
    assert measure.crossing(time, value, 0.1, "rise") * 1e9 == pytest.approx(data["rise_crossing_ns"], abs=0.05)
    assert measure.crossing(time, value, 0.9, "fall") * 1e9 == pytest.approx(data["fall_crossing_ns"], abs=0.05)


def test_fall_time_is_not_read_from_a_rising_edge():
    data = case("edges")
    time, value = piecewise(data["points"])
    # Only the rising edge is inside this window, so a fall has nothing to time.
    with pytest.raises(measure.MeasureError):
        measure.transition_time(time, value, 1.0, 0.0, stop=200e-9)


def test_second_order_overshoot():
    data = case("second_order")
    time, value, _ = second_order(data)
    found = measure.overshoot(time, value, data["initial"], data["final"], start=data["start"])
    assert found == pytest.approx(data["overshoot_pct"], abs=0.05)


def test_overshoot_of_a_falling_step_has_the_same_sign():
    data = case("second_order")
    time, value, _ = second_order(data)
    mirrored = data["initial"] + data["final"] - value
    found = measure.overshoot(time, mirrored, data["final"], data["initial"], start=data["start"])
    assert found == pytest.approx(data["overshoot_pct"], abs=0.05)


def test_second_order_settling():
    data = case("second_order")
    time, value, response = second_order(data)
    band = data["settle_band"]
    zeta, omega = data["damping"], 2 * math.pi * data["natural_hz"]
    # The last moment outside the band lies before the envelope enters it, within one half-cycle.
    envelope_time = math.log(abs(data["final"] - data["initial"]) / (band * math.sqrt(1 - zeta**2))) / (zeta * omega)
    half_cycle = math.pi / (omega * math.sqrt(1 - zeta**2))
    grid = np.linspace(data["start"] + envelope_time - half_cycle, data["start"] + envelope_time, 20001)
    outside = np.nonzero(np.abs(response(grid) - data["final"]) > band)[0]
    last = grid[outside[-1]]
    expected = brentq(lambda t: abs(response(t) - data["final"]) - band, last, last + half_cycle / 200) - data["start"]
    found = measure.settling_time(time, value, data["final"], band, data["start"])
    assert found == pytest.approx(expected, abs=0.1e-9)
    assert 0.5 * envelope_time < found <= envelope_time


def test_settling_that_never_ends_fails():
    data = case("second_order")
    time, value, _ = second_order(data)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, data["final"], 0.005, data["start"], stop=data["start"] + 50e-9)


def triangle(data):
    period, count = data["period"], data["periods"]
    time = np.linspace(0.0, period * count, count * 400 + 1)
    phase = (time / period) % 1.0
    wave = np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5
    return time, data["dc"] + data["ripple"] * wave


def test_period_average_and_ripple():
    data = case("ripple")
    time, value = triangle(data)
    ends, averages = measure.period_average(time, value, data["period"])
    assert len(ends) == data["periods"]
    assert np.allclose(averages, data["dc"], atol=1e-6)
    assert measure.peak_to_peak(time, value) == pytest.approx(data["ripple"], rel=1e-3)
    assert measure.average(time, value, 0.0, data["period"] * data["periods"]) == pytest.approx(data["dc"], abs=1e-6)


def test_period_average_needs_a_whole_period():
    data = case("ripple")
    time, value = triangle(data)
    with pytest.raises(measure.MeasureError):
        measure.period_average(time, value, data["period"], 0.0, 0.5 * data["period"])


def envelope_pair(data, lag, offset):
    middle, amplitude = (data["low"] + data["high"]) / 2, (data["high"] - data["low"]) / 2
    time = np.arange(0.0, 3 / data["frequency"], 0.05e-9)
    envelope = middle - amplitude * np.cos(2 * math.pi * data["frequency"] * time)
    output = middle - amplitude * np.cos(2 * math.pi * data["frequency"] * (time - lag)) + offset
    return time, output, envelope


def test_tracking_error_of_a_late_output():
    data = case("tracking")
    time, output, envelope = envelope_pair(data, data["lag"], data["offset"])
    found = measure.tracking_error(time, output, envelope, data["period"], 1e-6, 2e-6)
    assert found * 1e3 == pytest.approx(data["error_mv"], abs=0.1)


def test_tracking_error_in_both_orders():
    data = case("tracking")
    time, output, envelope = envelope_pair(data, -data["lag"], -data["offset"])
    found = measure.tracking_error(time, output, envelope, data["period"], 1e-6, 2e-6)
    assert found * 1e3 == pytest.approx(data["error_mv"], abs=0.1)
    # Output and envelope swapped: the same magnitude.
    swapped = measure.tracking_error(time, envelope, output, data["period"], 1e-6, 2e-6)
    assert swapped * 1e3 == pytest.approx(data["error_mv"], abs=0.1)


def test_efficiency_in_both_orders():
    data = case("efficiency")
    assert measure.efficiency(data["output_w"], data["input_w"]) == pytest.approx(data["efficiency_pct"], abs=1e-3)
    assert measure.efficiency(data["input_w"], data["output_w"]) > 100


def test_efficiency_without_input_power_fails():
    with pytest.raises(measure.MeasureError):
        measure.efficiency(0.05, 0.0)


def test_peak_and_turn_ons_in_both_orders():
    time = np.linspace(0, 100e-9, 1001)
    first = np.where((time > 10e-9) & (time < 20e-9), 3.9, 3.3)
    second = np.where((time > 60e-9) & (time < 70e-9), 3.6, 3.3)
    assert measure.peak(time, first + second - 3.3) == pytest.approx(3.9)
    assert measure.peak(time, second + first - 3.3) == pytest.approx(3.9)
    assert measure.count_turn_ons(time, first + second - 3.3, 3.5) == 2


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.average(time, np.ones_like(time), 0.5e-6, 2e-6)


def test_final_value_of_rising_and_falling_tails():
    time = np.linspace(0, 2e-6, 20001)
    for sign in (1, -1):
        # A tail of 100 mV and 500 ns: the last two 100 ns windows differ by 0.45 mV and 2.0 mV of tail remain.
        value = 1.0 - sign * 0.1 * np.exp(-time / 500e-9)
        assert measure.final_value(time, value, 2e-6, 100e-9, 1e-3, 4e-3) == pytest.approx(1.0, abs=5e-6)
        with pytest.raises(measure.MeasureError, match="tail remain"):
            measure.final_value(time, value, 2e-6, 100e-9, 1e-3, 1e-3)
        with pytest.raises(measure.MeasureError, match="windows"):
            measure.final_value(time, value, 2e-6, 100e-9, 0.3e-3, 4e-3)


def test_final_value_of_a_flat_end_with_ringing():
    time = np.linspace(0, 1e-6, 100001)
    value = 1.2 + 0.0002 * np.sin(2 * np.pi * 3.4e6 * time)
    assert measure.final_value(time, value, 1e-6, 100e-9, 1e-3, 4e-3) == pytest.approx(1.2, abs=0.2e-3)


def pulses(duties, period=20e-9, rise_at=5e-9, high=3.3):
    """A switch node that rises rise_at into each period and stays high for that period's duty, into the next
    period where the duty asks for it."""
    time = np.arange(0, period * len(duties), 0.01e-9)
    on = np.zeros(len(time), dtype=bool)
    for index, duty in enumerate(duties):
        begin = index * period + rise_at
        on |= (time >= begin) & (time < begin + duty * period)
    return time, np.where(on, high, 0.0)


def test_duty_cycles_of_an_alternating_switch_node_in_both_orders():
    for first, second in ((0.2, 0.45), (0.45, 0.2)):
        time, lx = pulses([first, second] * 6)
        duties = measure.duty_cycles(time, lx, 1.65, 20e-9, 0.0, time[-1])
        assert len(duties) == 11
        assert duties[0] == pytest.approx(first, abs=2e-3)
        assert duties[1] == pytest.approx(second, abs=2e-3)
        assert measure.alternation(duties) == pytest.approx(0.25, abs=2e-3)


def test_duty_cycles_of_a_steady_high_duty():
    time, lx = pulses([0.85] * 8)
    duties = measure.duty_cycles(time, lx, 1.65, 20e-9, 0.0, time[-1])
    assert np.allclose(duties, 0.85, atol=2e-3)
    assert measure.alternation(duties) < 1e-3


def test_duty_cycles_need_two_periods():
    time, lx = pulses([0.5, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.duty_cycles(time, lx, 1.65, 20e-9, 0.0, time[-1])
