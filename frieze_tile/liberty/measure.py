"""Delays, slews and charges read off simulated edges, by the library's thresholds."""

import numpy as np

from frieze_tile.liberty.library import DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT
from frieze_tile.measure import MeasureError


def _trace(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"{name}: time and value must be two sequences of one length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: not a number in the trace")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time must rise at every step")
    return t, v


def crossing(t, v, level, rising, after=None, name="trace"):
    """First time at or after `after` where v passes level in the given sense, interpolated."""
    t, v = _trace(t, v, name)
    start = 0 if after is None else int(np.searchsorted(t, after, side="left"))
    start = max(start - 1, 0)
    d = (v - level) if rising else (level - v)
    for i in range(start, len(t) - 1):
        if after is not None and t[i + 1] < after:
            continue
        if d[i] < 0 <= d[i + 1]:
            at = t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])
            if after is None or at >= after:
                return float(at)
    sense = "rise" if rising else "fall"
    raise MeasureError(f"{name} does not {sense} through {level:.4g} V"
                       + (f" after {after:.4g}" if after is not None else ""))


def delay(t, vin, vout, supply, in_rising, out_rising):
    """From the input edge at DELAY_PCT of the supply to the output edge at the same share."""
    level = supply * DELAY_PCT / 100
    start = crossing(t, vin, level, in_rising, name="input")
    return crossing(t, vout, level, out_rising, after=start, name="output") - start


def slew(t, v, supply, rising, after=None):
    """Time of an edge between SLEW_LOW_PCT and SLEW_HIGH_PCT of the supply."""
    low, high = supply * SLEW_LOW_PCT / 100, supply * SLEW_HIGH_PCT / 100
    first, second = (low, high) if rising else (high, low)
    begin = crossing(t, v, first, rising, after=after, name="output")
    return crossing(t, v, second, rising, after=begin, name="output") - begin


def ramp_time(slew_value):
    """Rail-to-rail time of a straight ramp whose slew, by the library's thresholds, is slew_value."""
    if not slew_value > 0:
        raise MeasureError(f"a slew of {slew_value:g} must be positive")
    return slew_value * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)


def charge(t, current, begin, end):
    """Charge delivered by a current between two times, by the trapezoid rule."""
    t, current = _trace(t, current, "current")
    if not t[0] <= begin < end <= t[-1]:
        raise MeasureError(f"the window {begin:g} to {end:g} lies outside the trace {t[0]:g} to {t[-1]:g}")
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.interp(times, t, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))
