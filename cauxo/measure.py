"""Waveform measurements on (time, value) arrays, as the benches use them."""

from __future__ import annotations

import math

import numpy as np

MIN_CYCLES = 2


class MeasureError(ValueError):
    """A waveform that can't give the figure asked for."""


# Input checks

def _signal(t, v, what="signal"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise MeasureError(f"{what} is complex; pass a real waveform")
    v = v.astype(float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{what}: time and value must be one-dimensional")
    if len(t) != len(v):
        raise MeasureError(f"{what}: time has {len(t)} points, value has {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"{what} is empty or holds a single point")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{what}: time holds NaN or infinity")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{what} holds NaN or infinity")
    steps = np.diff(t)
    if np.any(steps < 0):
        where = int(np.argmax(steps < 0))
        raise MeasureError(f"{what}: time is not sorted (it falls after {t[where]:.6g} s)")
    if t[-1] <= t[0]:
        raise MeasureError(f"{what}: time does not advance")
    return t, v


def _window(t, window, what="signal"):
    """Start and stop of a window, the whole record for None."""
    if window is None:
        return float(t[0]), float(t[-1])
    start, stop = (float(edge) for edge in window)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"{what}: window {start:.6g} to {stop:.6g} s is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"{what}: window {start:.6g} to {stop:.6g} s reaches outside the record "
            f"({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    return max(start, float(t[0])), min(stop, float(t[-1]))


# Crossings

def crossings(t, v, level, rising=True):
    """Times at which v passes through level, linearly interpolated."""
    t, v = _signal(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _window_crossings(t, v, level, window, rising, what):
    t, v = _signal(t, v, what)
    start, stop = _window(t, window, what)
    times = crossings(t, v, level, rising)
    return times[(times >= start) & (times <= stop)]


def _need_cycles(edges, what, start, stop):
    cycles = len(edges) - 1
    if cycles < MIN_CYCLES:
        raise MeasureError(
            f"{what}: {max(cycles, 0)} whole cycles between {start:.6g} and {stop:.6g} s, "
            f"at least {MIN_CYCLES} needed"
        )


# Averages

def mean_over(t, y, window=None):
    """Time average of y over the window (trapezoid rule)."""
    t, y = _signal(t, y)
    start, stop = _window(t, window)
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


# Cycle amplitude

def _vertex(t, x, index, maximum):
    """Extremum of the parabola through the samples around x[index]."""
    if index <= 0 or index >= len(x) - 1:
        return x[index]
    h0, h2 = t[index - 1] - t[index], t[index + 1] - t[index]
    if h0 >= 0 or h2 <= 0:
        return x[index]
    d0, d2 = x[index - 1] - x[index], x[index + 1] - x[index]
    curvature = (d0 / h0 - d2 / h2) / (h0 - h2)
    if (curvature >= 0) if maximum else (curvature <= 0):
        return x[index]
    slope = d0 / h0 - curvature * h0
    offset = -slope / (2 * curvature)
    if not h0 <= offset <= h2:
        return x[index]
    return x[index] - slope * slope / (4 * curvature)


def cycle_amplitudes(t, x, center, start=None, stop=None):
    """Half the peak-to-peak swing of each cycle of x about center.

    Cycles run between successive rising crossings of center. Returns the
    midpoint time, the length and the amplitude of each cycle.
    """
    t, x = _signal(t, x)
    edges = crossings(t, x, center, rising=True)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 2:
        empty = np.empty(0)
        return empty, empty, empty

    # samples strictly between two edges belong to that cycle
    bounds = np.searchsorted(t, edges, side="right")
    amplitudes = np.empty(len(edges) - 1)
    for k in range(len(edges) - 1):
        first, last = bounds[k], bounds[k + 1]
        if last <= first:
            amplitudes[k] = 0.0
            continue
        segment = x[first:last]
        high = _vertex(t, x, first + int(np.argmax(segment)), maximum=True)
        low = _vertex(t, x, first + int(np.argmin(segment)), maximum=False)
        amplitudes[k] = 0.5 * (high - low)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(edges), amplitudes


def cycle_peaks(t, x, window=None):
    """Per-cycle peak amplitude of x in the window, about the window's mean."""
    t, x = _signal(t, x)
    start, stop = _window(t, window)
    center = mean_over(t, x, (start, stop))
    _, _, amplitudes = cycle_amplitudes(t, x, center, start, stop)
    if len(amplitudes) < MIN_CYCLES:
        raise MeasureError(
            f"{len(amplitudes)} whole cycles about the mean {center:.6g} between "
            f"{start:.6g} and {stop:.6g} s, at least {MIN_CYCLES} needed"
        )
    return amplitudes


def peak_amplitude(t, x, window=None):
    """Mean per-cycle peak amplitude of x in the window, in the unit of x."""
    return float(np.mean(cycle_peaks(t, x, window)))


def envelope_variation_pct(t, x, window=None):
    """Spread of the per-cycle peak amplitude over its mean, in %."""
    amplitudes = cycle_peaks(t, x, window)
    mean = float(np.mean(amplitudes))
    if mean <= 0:
        raise MeasureError("the waveform has no swing in the window")
    return float(100.0 * (np.max(amplitudes) - np.min(amplitudes)) / mean)


def startup_time(t, x, level, center, max_period=None):
    """First time the per-cycle amplitude of x about center reaches level.

    Each cycle's amplitude stands at the cycle's midpoint, and the time is
    interpolated between the last cycle below level and the first one at it.
    Cycles longer than max_period are left out.
    """
    if not level > 0:
        raise MeasureError(f"start-up level {level!r} must be positive")
    middles, lengths, amplitudes = cycle_amplitudes(t, x, center)
    if max_period is not None:
        keep = lengths <= max_period
        middles, amplitudes = middles[keep], amplitudes[keep]
    reached = np.nonzero(amplitudes >= level)[0]
    if len(reached) == 0:
        largest = float(np.max(amplitudes)) if len(amplitudes) else 0.0
        raise MeasureError(
            f"the amplitude about {center:.6g} never reaches {level:.6g} "
            f"(largest {largest:.6g} over {len(amplitudes)} cycles)"
        )
    k = int(reached[0])
    if k == 0:
        return float(middles[0])
    a0, a1 = amplitudes[k - 1], amplitudes[k]
    return float(middles[k - 1] + (level - a0) * (middles[k] - middles[k - 1]) / (a1 - a0))


# Clock

def _clock_rises(t, clk, level, window):
    t, clk = _signal(t, clk, "clock")
    start, stop = _window(t, window, "clock")
    rises = _window_crossings(t, clk, level, (start, stop), True, "clock")
    _need_cycles(rises, "clock", start, stop)

    # a glitch splits a cycle in two, which the period shows
    periods = np.diff(rises)
    typical = float(np.median(periods))
    odd = np.nonzero(np.abs(periods - typical) > 0.25 * typical)[0]
    if len(odd):
        raise MeasureError(
            f"clock: cycle starting at {rises[odd[0]]:.6g} s lasts {periods[odd[0]]:.4g} s, "
            f"against a median period of {typical:.4g} s"
        )
    return t, clk, start, stop, rises


def whole_cycles(t, clk, level, window=None):
    """First and last rising crossing of clk in the window."""
    _, _, _, _, rises = _clock_rises(t, clk, level, window)
    return float(rises[0]), float(rises[-1])


def frequency(t, clk, level, window=None):
    """Frequency of clk from its rising crossings of level in the window, in Hz."""
    _, _, _, _, rises = _clock_rises(t, clk, level, window)
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def duty_pct(t, clk, level, window=None):
    """Mean over whole cycles of high time over period, in %."""
    t, clk, start, stop, rises = _clock_rises(t, clk, level, window)
    falls = _window_crossings(t, clk, level, (start, stop), False, "clock")

    # crossings alternate, so every whole cycle holds exactly one fall
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = falls - rises[:-1]
    return float(100.0 * np.mean(high / np.diff(rises)))


def clock_cycles(t, clk, level, window=None):
    """Start, period and duty in % of every whole cycle of clk in the window.

    Unlike duty_pct, this keeps odd cycles, so that a clock can be read while its source changes.
    """
    t, clk = _signal(t, clk, "clock")
    start, stop = _window(t, window, "clock")
    rises = _window_crossings(t, clk, level, (start, stop), True, "clock")
    _need_cycles(rises, "clock", start, stop)
    falls = _window_crossings(t, clk, level, (start, stop), False, "clock")

    # crossings alternate, so every whole cycle holds exactly one fall
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    periods = np.diff(rises)
    return rises[:-1], periods, 100.0 * (falls - rises[:-1]) / periods


# Worst case

def worst(values, low=None, high=None):
    """The value with the least margin to [low, high], or the furthest outside it.

    Ties go to the lower value, so the answer does not depend on order.
    """
    if low is None and high is None:
        raise MeasureError("worst() needs a low bound, a high bound or both")
    if low is not None and high is not None and high < low:
        raise MeasureError(f"bounds {low} and {high} are reversed")
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("worst() of no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("worst() of values that hold NaN or infinity")

    margins = np.full(values.shape, np.inf)
    if low is not None:
        margins = np.minimum(margins, values - low)
    if high is not None:
        margins = np.minimum(margins, high - values)
    least = np.min(margins)
    return float(np.min(values[margins == least]))
