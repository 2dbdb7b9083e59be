"""Waveform measurements shared by the monitor benches.

Every function raises MeasureError when its input is empty, misaligned or
does not contain the event it looks for, so that a bench prints no figure
instead of a default.
"""

import numpy as np


class MeasureError(Exception):
    pass


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("waveform has fewer than two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a non-finite value")
        arrays.append(signal)
    return time, arrays


def _interpolate_crossing(time, value, index):
    # the sign of value changes between index-1 and index
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    if v1 == v0:
        return t1
    return t0 + (t1 - t0) * (0.0 - v0) / (v1 - v0)


def release(time, vdd, rst, start=0.0, vdd_min=0.9):
    """First instant from `start` on, with VDD at or above vdd_min, at which
    RST_N is above VDD/2. Returns (time, vdd there)."""
    time, (vdd, rst) = _check(time, vdd, rst)
    margin = rst - vdd / 2
    valid = (time >= start) & (vdd >= vdd_min)
    hits = np.flatnonzero(valid & (margin > 0))
    if hits.size == 0:
        raise MeasureError("RST_N never rises above VDD/2")
    index = hits[0]
    if index > 0 and valid[index - 1]:
        instant = _interpolate_crossing(time, margin, index)
    else:
        instant = time[index]
    return instant, float(np.interp(instant, time, vdd))


def assertion(time, vdd, rst, start=0.0):
    """First instant from `start` on at which RST_N falls below VDD/2.
    RST_N must be above VDD/2 at `start`. Returns (time, vdd there)."""
    time, (vdd, rst) = _check(time, vdd, rst)
    margin = rst - vdd / 2
    first = np.searchsorted(time, start)
    if first >= time.size:
        raise MeasureError("start lies after the end of the waveform")
    if np.interp(start, time, margin) <= 0:
        raise MeasureError("RST_N is not released at the start")
    hits = np.flatnonzero((time > start) & (margin <= 0))
    if hits.size == 0:
        raise MeasureError("RST_N never falls below VDD/2")
    instant = _interpolate_crossing(time, margin, hits[0])
    return instant, float(np.interp(instant, time, vdd))


def held_low(time, vdd, rst, start, stop, vdd_min=0.9):
    """True when RST_N stays below VDD/2 wherever VDD >= vdd_min in the window."""
    time, (vdd, rst) = _check(time, vdd, rst)
    window = (time >= start) & (time <= stop) & (vdd >= vdd_min)
    if not np.any(window):
        raise MeasureError("no sample with VDD above the minimum in the window")
    return bool(np.all(rst[window] < vdd[window] / 2))


def average(time, signal, start, stop):
    time, (signal,) = _check(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def minimum(time, signal, start, stop):
    time, (signal,) = _check(time, signal)
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError("no sample in the window")
    return float(np.min(signal[window]))


def peak_to_peak(time, signal, start, stop):
    time, (signal,) = _check(time, signal)
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError("no sample in the window")
    return float(np.ptp(signal[window]))


def settles_above(time, signal, target, tolerance, vdd, start=0.0):
    """Lowest VDD above which `signal` stays within `tolerance` (relative)
    of `target`, from `start` to the end of the waveform."""
    time, (signal, vdd) = _check(time, signal, vdd)
    inside = np.abs(signal - target) <= tolerance * abs(target)
    span = time >= start
    outside = np.flatnonzero(span & ~inside)
    if outside.size == 0:
        return float(vdd[np.flatnonzero(span)[0]])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("signal is outside its window at the end")
    return float(vdd[last + 1])


def fraction_before_release(time, vdd, rst, low=0.4, edge=20e-9):
    """Highest RST_N / VDD from the first instant with VDD at `low` up to the
    first release, less `edge` for the release's own rising edge."""
    time, (vdd, rst) = _check(time, vdd, rst)
    if low <= 0:
        raise MeasureError("supply level must be positive")
    above = np.flatnonzero(vdd >= low)
    if above.size == 0:
        raise MeasureError(f"VDD never reaches {low} V")
    released, _ = release(time, vdd, rst)
    window = (time >= time[above[0]]) & (time <= released - edge)
    if not np.any(window):
        raise MeasureError(f"released before VDD reached {low} V")
    return float(np.max(rst[window] / vdd[window]))
