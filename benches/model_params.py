"""Parameters of the behavioural model from block waveforms.

Each function takes the vectors of one block run and returns a parameter of
model/monrail.va, or raises MeasureError when the run does not hold the event
it looks for.
"""

import math

import numpy as np

from measure import MeasureError, _check, _interpolate_crossing


def crossing(time, signal, level, falling, start=0.0, stop=None):
    """First instant in [start, stop] at which signal - level changes sign in
    the given direction. `level` may be a vector (a fraction of VDD)."""
    level = np.broadcast_to(np.asarray(level, dtype=float), np.shape(time))
    time, (signal, level) = _check(time, signal, level)
    margin = signal - level
    if falling:
        margin = -margin
    stop = time[-1] if stop is None else stop
    window = np.flatnonzero((time >= start) & (time <= stop))
    if window.size < 2:
        raise MeasureError("no samples in the crossing window")
    first = window[0]
    if margin[first] > 0:
        raise MeasureError("signal already past the level at the start of the window")
    hits = window[margin[window] > 0]
    if hits.size == 0:
        raise MeasureError(f"signal never {'falls below' if falling else 'rises above'} the level")
    return _interpolate_crossing(time, margin, hits[0])


def trip_points(time, difference, cs_out, vdd, start, turn):
    """Input-referred trip points of the comparator, (falling, rising): the
    input difference where cs_out crosses VDD/2, down from `start` to `turn`
    and up after it. cs_out must be high at `start`."""
    half = np.asarray(vdd, dtype=float) / 2
    falling_at = crossing(time, cs_out, half, falling=True, start=start, stop=turn)
    rising_at = crossing(time, cs_out, half, falling=False, start=turn)
    falling = float(np.interp(falling_at, time, difference))
    rising = float(np.interp(rising_at, time, difference))
    if rising <= falling:
        raise MeasureError(f"rising trip {rising * 1e3:.3f} mV not above falling {falling * 1e3:.3f} mV")
    return falling, rising


def schmitt_levels(time, filt, rst, vdd, start, turn):
    """Levels of filt / VDD at which RST_N crosses VDD/2, (low, high): up
    from `start` to `turn` and down after it."""
    time, (filt, rst, vdd) = _check(time, filt, rst, vdd)
    half = vdd / 2
    rising_at = crossing(time, rst, half, falling=False, start=start, stop=turn)
    falling_at = crossing(time, rst, half, falling=True, start=turn)
    high = float(np.interp(rising_at, time, filt) / np.interp(rising_at, time, vdd))
    low = float(np.interp(falling_at, time, filt) / np.interp(falling_at, time, vdd))
    if not 0 < low < high < 1:
        raise MeasureError(f"Schmitt levels {low:.3f} and {high:.3f} of VDD out of order")
    return low, high


def decay_time_constant(time, filt, vdd, step_at, level):
    """Time constant of an exponential fall from VDD at `step_at`, from the
    time filt takes to reach `level` times VDD: t / ln(1 / level)."""
    time, (filt, vdd) = _check(time, filt, vdd)
    if not 0 < level < 1:
        raise MeasureError("level must lie between 0 and 1 of VDD")
    before = float(np.interp(step_at, time, filt) / np.interp(step_at, time, vdd))
    if before < 0.98:
        raise MeasureError(f"filt at {before:.3f} of VDD before the step, not settled high")
    reached = crossing(time, filt, level * vdd, falling=True, start=step_at)
    return (reached - step_at) / math.log(1 / level)


def rise_time_constant(time, filt, vdd, start, level):
    """Time constant that gives the delay from `start` (the comparator's
    release) to filt reaching `level` times VDD, as a rise from 0 would:
    t / ln(1 / (1 - level)). filt must lie below the level at `start`."""
    time, (filt, vdd) = _check(time, filt, vdd)
    if not 0 < level < 1:
        raise MeasureError("level must lie between 0 and 1 of VDD")
    reached = crossing(time, filt, level * vdd, falling=False, start=start)
    return (reached - start) / math.log(1 / (1 - level))


def ready_level(time, vdd, ready_n, vdd_min=0.3):
    """Supply at which ready_n first falls below VDD/2 with VDD above vdd_min."""
    time, (vdd, ready_n) = _check(time, vdd, ready_n)
    start_index = np.flatnonzero(vdd >= vdd_min)
    if start_index.size == 0:
        raise MeasureError(f"VDD never reaches {vdd_min} V")
    at = crossing(time, ready_n, vdd / 2, falling=True, start=time[start_index[0]])
    return float(np.interp(at, time, vdd))


def settled(time, signal, start, stop, tolerance):
    """Mean of signal over [start, stop], which must hold within tolerance."""
    time, (signal,) = _check(time, signal)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two samples in the settling window")
    values = signal[window]
    if np.ptp(values) > tolerance:
        raise MeasureError(f"signal moves {np.ptp(values) * 1e3:.3f} mV in the settling window")
    return float(np.mean(values))


def vref_law(points):
    """vref(T) = v27 + tc1 (T - 27) + tc2 (T - 27)^2 through three (T, vref)
    points at distinct temperatures. Returns (v27, tc1, tc2)."""
    if len(points) != 3:
        raise MeasureError("the vref law needs three temperatures")
    temps = np.array([float(t) for t, _ in points]) - 27
    values = np.array([float(v) for _, v in points])
    if len(set(temps)) != 3 or not np.all(np.isfinite(values)):
        raise MeasureError("the vref law needs three distinct temperatures and finite values")
    tc2, tc1, v27 = np.polyfit(temps, values, 2)
    return float(v27), float(tc1), float(tc2)


def trim_step(ratio_code0, ratio_code, code):
    """Step s of ratio(c) = ratio0 (1 + s/2) / (1 + (c + 1/2) s) that gives the
    ratio measured at `code` from the one at code 0."""
    if code == 0:
        raise MeasureError("the step needs a code other than 0")
    if not (0 < ratio_code0 < 1 and 0 < ratio_code < 1):
        raise MeasureError("divider ratios must lie between 0 and 1")
    q = ratio_code0 / ratio_code
    step = (q - 1) / (code + 0.5 - q / 2)
    if not 0 < step < 0.1:
        raise MeasureError(f"trim step {step:.5f} outside 0 to 10 %")
    return step


def ratio_at(code, ratio_code0, step):
    return ratio_code0 * (1 + step / 2) / (1 + (code + 0.5) * step)
