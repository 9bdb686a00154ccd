"""Figures of the modulator's waveforms."""

import math

import numpy as np


class MeasureError(Exception):
    """The waveform never did what the figure needs."""


def _window(time, value, start=None, stop=None):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be one-dimensional and of equal length, two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return time, value, start, stop


def integral(time, value, start=None, stop=None):
    """Trapezoidal integral of value over [start, stop], with the ends interpolated."""
    time, value, start, stop = _window(time, value, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def average(time, value, start=None, stop=None):
    time, value, start, stop = _window(time, value, start, stop)
    return integral(time, value, start, stop) / (stop - start)


def period_average(time, value, period, start=None, stop=None):
    """The value averaged over each whole period from start, stamped at each period's end."""
    time, value, start, stop = _window(time, value, start, stop)
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"the window holds no whole period of {period:.4g} s")
    edges = start + period * np.arange(count + 1)
    cumulative = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2)))
    at_edges = np.interp(edges, time, cumulative)
    return edges[1:], np.diff(at_edges) / period


def sliding_average(time, value, period, start=None, stop=None, points_per_period=20):
    """The value averaged over the period that ends at each point of a fine grid."""
    time, value, start, stop = _window(time, value, start, stop)
    if start - period < time[0] - 1e-15:
        raise MeasureError("a sliding average needs one period of run before its window")
    grid = np.arange(start, stop + period / points_per_period / 2, period / points_per_period)
    grid = grid[grid <= stop + 1e-15]
    cumulative = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2)))
    return grid, (np.interp(grid, time, cumulative) - np.interp(grid - period, time, cumulative)) / period


def crossing(time, value, level, direction, start=None, stop=None):
    """Time of the first crossing of level in this direction ('rise' or 'fall') inside the window."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction is 'rise' or 'fall', not {direction!r}")
    time, value, start, stop = _window(time, value, start, stop)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if direction == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if not len(hits):
        raise MeasureError(f"the waveform never {'rises' if direction == 'rise' else 'falls'} through {level:.4g}")
    i = hits[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def transition_time(time, value, initial, final, start=None, stop=None, low=0.1, high=0.9):
    """10 to 90 % time of a step from initial to final; a rising step is timed on rising crossings only."""
    if final == initial:
        raise MeasureError("a step needs different initial and final levels")
    direction = "rise" if final > initial else "fall"
    first = crossing(time, value, initial + low * (final - initial), direction, start, stop)
    last = crossing(time, value, initial + high * (final - initial), direction, first, stop)
    return last - first


def overshoot(time, value, initial, final, start=None, stop=None):
    """Furthest excursion past final, in percent of the step; negative when it never gets there."""
    if final == initial:
        raise MeasureError("a step needs different initial and final levels")
    time, value, start, stop = _window(time, value, start, stop)
    inside = value[(time >= start) & (time <= stop)]
    if final > initial:
        return float(100 * (inside.max() - final) / (final - initial))
    return float(100 * (final - inside.min()) / (initial - final))


def settling_time(time, value, final, band, start, stop=None):
    """Time from start to the last moment the value lies outside final plus or minus band."""
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    time, value, start, stop = _window(time, value, start, stop)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(v) - 1:
        raise MeasureError(f"still outside {final:.4g} +- {band:.3g} at the end of the window")
    # Interpolate the moment it enters the band for good.
    edge = final + band if v[last] > final else final - band
    moment = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(moment - start)


def final_value(time, value, stop, window, tolerance, most_rest):
    """The level that a settling tail approaches, from the means of the last three windows before stop. It fails
    unless the last two agree within tolerance. Where the two differences shrink by one ratio, as an exponential
    tail's do, the rest of the tail is added, and it must not exceed most_rest."""
    first, middle, last = (average(time, value, stop - count * window, stop - (count - 1) * window) for count in (3, 2, 1))
    if abs(last - middle) > tolerance:
        raise MeasureError(f"not settled at the end of the run: the last two windows of {window * 1e9:.4g} ns differ "
                           f"by {abs(last - middle) * 1e3:.4g} mV, more than {tolerance * 1e3:.4g} mV")
    early, late = middle - first, last - middle
    if early * late <= 0 or abs(late) >= abs(early):
        return last
    # Differences of a fraction of a millivolt do not fix the ratio of a tail slower than five windows, so the rest
    # is taken as that of a tail of five windows at most.
    ratio = min(late / early, math.exp(-1 / 5))
    rest = late * ratio / (1 - ratio)
    if abs(rest) > most_rest:
        raise MeasureError(f"not settled at the end of the run: {abs(rest) * 1e3:.4g} mV of tail remain, more than "
                           f"{most_rest * 1e3:.4g} mV")
    return last + rest


def peak_to_peak(time, value, start=None, stop=None):
    time, value, start, stop = _window(time, value, start, stop)
    inside = value[(time >= start) & (time <= stop)]
    return float(inside.max() - inside.min())


def peak(time, value, start=None, stop=None):
    time, value, start, stop = _window(time, value, start, stop)
    return float(value[(time >= start) & (time <= stop)].max())


def efficiency(output_power, input_power):
    """Output over input power in percent."""
    if input_power <= 0:
        raise MeasureError(f"the supplies deliver {input_power:.4g} W, so there is no efficiency")
    return 100 * output_power / input_power


def tracking_error(time, output, envelope, period, start, stop):
    """Largest difference of output and envelope, each averaged over the switching period that ends at each point."""
    grid, averaged_output = sliding_average(time, output, period, start, stop)
    _, averaged_envelope = sliding_average(time, envelope, period, start, stop)
    return float(np.abs(averaged_output - averaged_envelope).max())


def duty_cycles(time, value, threshold, period, start, stop):
    """The fraction of each whole period spent above threshold. Periods begin 1 ns before the first rising crossing
    after start, so that each holds one whole pulse."""
    first = crossing(time, value, threshold, "rise", start, stop) - 1e-9
    count = int(np.floor((stop - first) / period + 1e-9))
    if count < 2:
        raise MeasureError(f"the window holds fewer than two whole periods of {period:.4g} s after the first pulse")
    time, value, _, _ = _window(time, value, start, stop)
    edges = first + period * np.arange(count + 1)
    fine = np.linspace(edges[0], edges[-1], count * 2000 + 1)
    above = (np.interp(fine, time, value) > threshold).astype(float)
    return above[:-1].reshape(count, 2000).mean(axis=1)


def alternation(duties):
    """Mean change of duty from one period to the next; a subharmonic shows as a large one."""
    duties = np.asarray(duties, dtype=float)
    if len(duties) < 2:
        raise MeasureError("alternation needs two periods or more")
    return float(np.abs(np.diff(duties)).mean())


def count_turn_ons(time, value, threshold, start=None, stop=None):
    """How many times the value rises through threshold."""
    time, value, start, stop = _window(time, value, start, stop)
    inside = value[(time >= start) & (time <= stop)]
    return int(np.count_nonzero((inside[:-1] < threshold) & (inside[1:] >= threshold)))
