"""Measurements on simulated curves: butterfly SNM, crossings, bisection and the pick of a worst value."""

import math

import numpy as np


class MeasureError(ValueError):
    """A curve or a set of values that no figure can be taken from."""


def _curve(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{name}: x and y must be two sequences of one length")
    if len(x) < 3:
        raise MeasureError(f"{name}: {len(x)} points, at least 3 are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: not a number in the curve")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: the swept input must rise at every step")
    return x, y


def snm_lobes(q, qb_of_q, qb, q_of_qb, points=4001):
    """Sides of the largest squares in the two lobes of a butterfly, in the curves' unit.

    The first curve is QB read while Q is forced (q rising), the second Q read while QB is
    forced (qb rising). Both are drawn in the (Q, QB) plane and turned by 45 degrees, so that
    each square's diagonal lies on a line Q - QB = t, and the side of the square on that line
    is half the distance between the curves along it. A lobe lies between two crossings of
    the curves. The first value is the lobe where Q is low (d > 0), the second the lobe where
    Q is high; a lobe that is missing, because the curves cross only once, gives 0."""
    q, qb_of_q = _curve(q, qb_of_q, "curve with Q forced")
    qb, q_of_qb = _curve(qb, q_of_qb, "curve with QB forced")

    # on each curve, t = Q - QB must rise along the curve for the turn to be one-to-one
    t1, v1 = q - qb_of_q, q + qb_of_q
    t2, v2 = (q_of_qb - qb)[::-1], (q_of_qb + qb)[::-1]
    if np.any(np.diff(t1) <= 0) or np.any(np.diff(t2) <= 0):
        raise MeasureError("a curve of the butterfly rises where an inverter must fall")

    low, high = max(t1[0], t2[0]), min(t1[-1], t2[-1])
    if high <= low:
        raise MeasureError("the two curves of the butterfly have no common range")
    t = np.linspace(low, high, points)
    d = np.interp(t, t1, v1) - np.interp(t, t2, v2)

    # curves that meet exactly at an end of the common range cross there
    touch = 1e-9 * (high - low)
    sign = np.where(np.abs(d) <= touch, 0.0, np.sign(d))
    nonzero = np.nonzero(sign)[0]
    crossings = [i for i, j in zip(nonzero[:-1], nonzero[1:]) if sign[i] != sign[j]]
    if len(nonzero) and sign[0] == 0:
        crossings.insert(0, -1)
    if len(nonzero) and sign[-1] == 0:
        crossings.append(points - 1)
    lobes = {1: 0.0, -1: 0.0}
    for start, end in zip(crossings[:-1], crossings[1:]):
        segment = d[start + 1:end + 1]
        s = np.sign(segment[np.argmax(np.abs(segment))])
        lobes[s] = max(lobes[s], float(np.max(np.abs(segment))) / 2)
    return lobes[1], lobes[-1]


def snm(q, qb_of_q, qb, q_of_qb):
    """Hold SNM: the side of the largest square in the smaller lobe of the butterfly."""
    return min(snm_lobes(q, qb_of_q, qb, q_of_qb))


def first_crossing(x, a, b):
    """First x at which a - b changes sign, linearly interpolated; None when it never does."""
    x, a = _curve(x, a, "crossing, first trace")
    _, b = _curve(x, b, "crossing, second trace")
    d = a - b
    if d[0] == 0:
        raise MeasureError("the traces start equal, so no crossing can be told")
    for i in range(1, len(d)):
        if d[i] == 0 or np.sign(d[i]) != np.sign(d[0]):
            return float(x[i - 1] + (x[i] - x[i - 1]) * d[i - 1] / (d[i - 1] - d[i]))
    return None


def value_at(x, y, at):
    """y at x = at, linearly interpolated; at must lie inside the sweep."""
    x, y = _curve(x, y, "value")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


def bisect(holds, low, high, resolution, steps):
    """Lowest value in [low, high] at which holds(value) is true, to within resolution.

    holds(high) must be true and holds(low) false; otherwise no boundary lies between them
    and the search fails. steps bounds the number of evaluations between the two ends."""
    if not resolution > 0 or not high > low:
        raise MeasureError("bisection needs low < high and a positive resolution")
    needed = math.ceil(math.log2((high - low) / resolution))
    if needed > steps:
        raise MeasureError(f"bisection needs {needed} steps for the resolution, {steps} allowed")
    if not holds(high):
        raise MeasureError(f"the condition fails at the upper end {high:g}")
    if holds(low):
        raise MeasureError(f"the condition already holds at the lower end {low:g}")
    for _ in range(needed):
        middle = (low + high) / 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def worst(values, sense):
    """The worst of named values: the least for sense 'min', the greatest for sense 'max'.

    Returns (name, value). A missing value or one that is not a number fails."""
    if sense not in ("min", "max"):
        raise MeasureError(f"no sense {sense!r}: use min or max")
    if not values:
        raise MeasureError("no values to pick the worst from")
    for name, value in values.items():
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name}: {value!r} is not a number")
    pick = min if sense == "min" else max
    name = pick(values, key=values.get)
    return name, values[name]


def entry_time(t, v, threshold, above):
    """Time at which v last enters the side of threshold that above names and stays there.

    The crossing is linearly interpolated. Returns t[0] when v lies on that side throughout,
    and None when it is not there at the end of the trace."""
    t, v = _curve(t, v, "entry")
    inside = v >= threshold if above else v <= threshold
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return float(t[0])
    i = outside[-1]
    return float(t[i] + (t[i + 1] - t[i]) * (threshold - v[i]) / (v[i + 1] - v[i]))


def settle_time(t, rising, falling, since, supply, share):
    """Time from since until the rising node stays within share of the supply from the top
    and the falling one within share from the bottom; None if either is not there at the end.

    A node that settled before since counts as settled at since."""
    t = np.asarray(t, dtype=float)
    if not (len(t) and t[0] <= since <= t[-1]):
        raise MeasureError(f"settle: the start {since:g} lies outside the trace")
    if not (supply > 0 and 0 < share < 0.5):
        raise MeasureError(f"settle: supply {supply!r} and share {share!r} are out of range")
    high = entry_time(t, rising, (1 - share) * supply, above=True)
    low = entry_time(t, falling, share * supply, above=False)
    if high is None or low is None:
        return None
    return max(high, low, since) - since


def charge_time(cap_v, cap, current_v, current, start, end):
    """Time in s for a current to carry a node of capacitance cap from start to end.

    The integral of C dV / I over the way, with C in F and I in A taken positive in the
    direction of travel. C and I are each given on their own rising grid of node voltages,
    both covering the way, and I must stay positive on it."""
    cap_v, cap = _curve(cap_v, cap, "capacitance")
    current_v, current = _curve(current_v, current, "current")
    low, high = min(start, end), max(start, end)
    if not high > low:
        raise MeasureError("charge time: start and end must differ")
    for name, grid in (("capacitance", cap_v), ("current", current_v)):
        if grid[0] > low or grid[-1] < high:
            raise MeasureError(f"charge time: the {name} covers {grid[0]:g} to {grid[-1]:g} V, "
                               f"not the way from {start:g} to {end:g} V")
    way = np.linspace(low, high, 2001)
    c = np.interp(way, cap_v, cap)
    i = np.interp(way, current_v, current)
    if np.any(c <= 0):
        raise MeasureError("charge time: the capacitance is not positive on the way")
    if np.any(i <= 0):
        stop = way[np.argmax(i <= 0)] if end > start else way[len(way) - 1 - np.argmax(i[::-1] <= 0)]
        raise MeasureError(f"charge time: no current carries the node past {stop:.3f} V")
    return float(np.trapezoid(c / i, way))


def lowest_between(t, v, start, end):
    """Least value of v from start to end, the ends interpolated."""
    t, v = _curve(t, v, "lowest")
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"lowest: {start:g} to {end:g} is not inside the trace {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < end)
    ends = np.interp([start, end], t, v)
    return float(min(np.min(v[inside], initial=np.inf), *ends))


def read_zero(t, rbl, since, rwl_at, window, level):
    """Decision of a read of a stored 0, as (time, reason).

    time runs from rwl_at until RBL first falls below level, and is given only for a read
    that meets the criterion: RBL stays at level or above from since (the precharge release)
    to rwl_at, and falls below it within window after rwl_at. Otherwise time is None and
    reason says which way the read failed."""
    t, rbl = _curve(t, rbl, "read")
    if not t[0] <= since < rwl_at < rwl_at + window <= t[-1]:
        raise MeasureError(f"read: the release at {since:g}, RWL at {rwl_at:g} and the window of {window:g} "
                           f"do not lie inside the trace {t[0]:g} to {t[-1]:g}")
    if lowest_between(t, rbl, since, rwl_at) < level:
        return None, f"RBL fell below {1000 * level:g} mV before RWL rose"
    later = t > rwl_at
    ts = np.concatenate(([rwl_at], t[later]))
    vs = np.concatenate(([np.interp(rwl_at, t, rbl)], rbl[later]))
    below = np.nonzero(vs < level)[0]
    if len(below) == 0:
        return None, f"RBL did not fall below {1000 * level:g} mV within {window:g} ns of RWL"
    j = below[0]
    crossing = float(ts[j - 1] + (ts[j] - ts[j - 1]) * (vs[j - 1] - level) / (vs[j - 1] - vs[j]))
    if crossing - rwl_at > window:
        return None, f"RBL did not fall below {1000 * level:g} mV within {window:g} ns of RWL"
    return crossing - rwl_at, ""


def read_one(t, rbl, since, rwl_at, window, level, supply):
    """Decision of a read of a stored 1, as (held, reason): RBL stays at level or above from
    since to the end of the window after rwl_at and ends at half the supply or above."""
    t, rbl = _curve(t, rbl, "read")
    end = rwl_at + window
    if not t[0] <= since < rwl_at < end <= t[-1]:
        raise MeasureError(f"read: the release at {since:g}, RWL at {rwl_at:g} and the window of {window:g} "
                           f"do not lie inside the trace {t[0]:g} to {t[-1]:g}")
    lowest = lowest_between(t, rbl, since, end)
    if lowest < level:
        return False, f"RBL of a stored 1 fell to {1000 * lowest:.1f} mV, below {1000 * level:g} mV"
    last = float(np.interp(end, t, rbl))
    if last < supply / 2:
        return False, f"RBL of a stored 1 ended the window at {1000 * last:.1f} mV, below half the supply"
    return True, ""
