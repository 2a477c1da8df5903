"""The flip-flop bench: capture at the rising edge of CLK and hold, on the extracted sram8t_dff."""

import numpy as np

from frieze_tile import sim
from frieze_tile.benches.dynamic import Figures, Wave, timing_of
from frieze_tile.measure import MeasureError, worst

CELL = "sram8t_dff"
# Q counts as at a rail within this share of the supply
HELD = 0.1
# Q drives about the inputs of a predecoder
LOAD_F = 5e-15
# each clock phase, and when D moves in a cycle: it takes the value to capture SETUP_NS before
# the rising edge, turns HIGH_TOGGLE_NS after it, and moves again FALL_TOGGLE_NS before and
# after the falling edge, all in ns
PHASE_NS = 10.0
SETUP_NS = 5.0
HIGH_TOGGLE_NS = 3.0
FALL_TOGGLE_NS = 1.0
# captured at the rising edges; the first sets Q from whatever the operating point gave it
VALUES = (0, 1, 0, 1)
STEPS_PER_EDGE = 20


def stimulus(supply, edge):
    """CLK and D waves and the cycles, each as (rising edge, falling edge, value), in ns."""
    clk, d = Wave(0.0, edge), Wave(VALUES[0] * supply, edge)
    cycles = []
    rise = PHASE_NS
    for value in VALUES:
        other = (1 - value) * supply
        d.to(rise - SETUP_NS, value * supply)
        clk.to(rise, supply)
        d.to(rise + HIGH_TOGGLE_NS, other)
        fall = rise + PHASE_NS
        d.to(fall - FALL_TOGGLE_NS, value * supply)
        clk.to(fall, 0.0)
        d.to(fall + FALL_TOGGLE_NS, other)
        cycles.append((rise, fall, value))
        rise = fall + PHASE_NS
    return {"clk": clk.text(), "d": d.text()}, cycles, rise


def crossing(t, v, level, start, end, rising):
    """First time in [start, end] at which v passes level in the direction that rising names,
    linearly interpolated; None when it does not."""
    inside = np.nonzero((t >= start) & (t <= end))[0]
    for i, j in zip(inside[:-1], inside[1:]):
        if (v[i] < level <= v[j]) if rising else (v[i] > level >= v[j]):
            return float(t[i] + (t[j] - t[i]) * (level - v[i]) / (v[j] - v[i]))
    return None


def check_traces(t, clk, q):
    t, clk, q = (np.asarray(a, dtype=float) for a in (t, clk, q))
    if t.ndim != 1 or clk.shape != t.shape or q.shape != t.shape or len(t) < 3:
        raise MeasureError("dff: the traces must be three sequences of one length, at least 3 long")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(clk)) and np.all(np.isfinite(q))):
        raise MeasureError("dff: not a number in the traces")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("dff: time must rise at every step")
    return t, clk, q


def measure(t, clk, q, cycles, supply, stop):
    """Captures, holds and clock-to-Q times from the traces, in ns and V.

    A capture passes when Q lies within HELD of the supply from the captured value's rail at the
    falling edge. A hold passes when Q, from the first time it is there after the rising edge,
    stays there until CLK crosses half the supply at the next rising edge or the trace ends. The
    clock-to-Q time runs from CLK at half the supply to Q at half the supply, at every edge that
    changes Q."""
    t, clk, q = check_traces(t, clk, q)
    if not (t[0] <= cycles[0][0] and stop <= t[-1]):
        raise MeasureError(f"dff: the trace covers {t[0]:g} to {t[-1]:g} ns, not the cycles up to {stop:g} ns")
    half = supply / 2
    band = HELD * supply
    edges = [crossing(t, clk, half, rise, fall, rising=True) for rise, fall, _ in cycles]
    if None in edges:
        raise MeasureError("dff: CLK does not cross half the supply at every rising edge")

    checks = errors = 0
    notes, delays, missed = [], {"rise": {}, "fall": {}}, set()
    for k, ((rise, fall, value), edge) in enumerate(zip(cycles, edges)):
        rail = value * supply
        end = edges[k + 1] if k + 1 < len(edges) else stop
        there = np.abs(q - rail) <= band
        checks += 2
        at_fall = float(np.interp(fall, t, q))
        reached = np.nonzero(there & (t >= edge) & (t <= fall))[0]
        if abs(at_fall - rail) > band or len(reached) == 0:
            errors += 2
            missed.add("rise" if value else "fall")
            notes.append(f"edge {k + 1}: Q is {at_fall:.3f} V at the falling edge after capturing {value}")
            continue
        first = reached[0]
        window = (t >= t[first]) & (t <= end)
        if not np.all(there[window]):
            errors += 1
            left = t[window][np.argmax(~there[window])]
            notes.append(f"edge {k + 1}: Q leaves {value} at {left:.3f} ns")
        if k > 0 and value != cycles[k - 1][2]:
            sense = "rise" if value else "fall"
            at = crossing(t, q, half, edge, fall, rising=bool(value))
            if at is None:
                # Q crossed before the edge, which the hold of the edge before has counted
                missed.add(sense)
                notes.append(f"edge {k + 1}: Q reached {value} without crossing half the supply after the edge")
            else:
                delays[sense][f"edge{k + 1}"] = at - edge

    # an edge that failed to capture has no time, so neither has the slowest of its sense
    figures = Figures({"errors": errors, "checks": checks}, notes=notes)
    slowest = {}
    for sense in ("rise", "fall"):
        if delays[sense] and sense not in missed:
            _, slowest[sense] = worst(delays[sense], "max")
            figures[f"clk_to_q_{sense}_ns"] = slowest[sense]
    if len(slowest) == 2:
        figures["clk_to_q_ns"] = worst(slowest, "max")[1]
    return figures


def read_traces(path):
    """Time in ns and the CLK and Q traces of a bench run's wrdata file."""
    time, trace = sim.table(path, ["clk", "d", "q"])
    return time * 1e9, trace["clk"], trace["q"]


def deck_values(run, edge):
    waves, cycles, stop = stimulus(run.supply, edge)
    values = dict(tstep=f"{edge / STEPS_PER_EDGE * 1e-9:.6g}", stop=f"{stop * 1e-9:.6g}", load=f"{LOAD_F:g}",
                  clk=waves["clk"], d=waves["d"])
    return values, cycles, stop


def dff(run):
    edge = timing_of(run).edge_ns
    values, cycles, stop = deck_values(run, edge)
    folder, _ = run.deck("dff.sp.j2", "dff", **values)
    t, clk, q = read_traces(folder / "dff.txt")
    return measure(t, clk, q, cycles, run.supply, stop)


def measures(cycles, supply):
    """ngspice meas statements of the clock-to-Q time at every edge that changes Q, by edge."""
    half = f"{supply / 2:.6g}"
    lines, names = [], []
    for k, (rise, fall, value) in enumerate(cycles):
        if k == 0 or value == cycles[k - 1][2]:
            continue
        name = f"edge{k + 1}_{'rise' if value else 'fall'}"
        sense = "rise" if value else "fall"
        lines.append(f"meas tran {name} trig v(clk) val={half} rise={k + 1} "
                     f"targ v(q) val={half} {sense}=1 td={rise * 1e-9:.6g}")
        names.append(name)
    return "\n".join(lines), names


def measured_clk_to_q(run):
    """The clock-to-Q times of the bench's stimulus taken by ngspice's own meas statements, in ns.

    This is the second method for the bench's figures."""
    edge = timing_of(run).edge_ns
    values, cycles, _ = deck_values(run, edge)
    text, names = measures(cycles, run.supply)
    _, log = run.deck("dff_meas.sp.j2", "dff_meas", measures=text, **values)
    found = sim.values(log, names)
    return {name: value * 1e9 for name, value in found.items()}
