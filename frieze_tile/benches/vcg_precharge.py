"""The precharge bench of the VCG array: every RBL of the extracted sram8t_vcg_array_16x16 from
0 V to within PRECHARGED_V of the supply after PRE_N falls, as release 1 times it on the column.

Every cell starts in its stored value by .ic, so that the run holds the precharge alone."""

import numpy as np

from frieze_tile import sim
from frieze_tile.benches import vcg_access
from frieze_tile.benches.dynamic import PRECHARGED_V, STEPS_PER_EDGE, Figures, Wave, charge_curves, timing_of
from frieze_tile.measure import charge_time, entry_time, worst

ARRAY, ROWS, COLS = vcg_access.ARRAY, vcg_access.ROWS, vcg_access.COLS
# Every cell stores 1. While RWL is low and RGND sits at VDD, a cell storing 0 keeps RDG on, which
# holds the node between RDA and RDG a threshold below VDD: its off RDA charges RBL until RBL
# passes that node, and beyond it RDA is cut off by a gate-source voltage of minus that level. A
# cell storing 1 has RDG off as well, so that node stays near 0 V, where the operating point with
# RBL at 0 V left it, and RDA drains the rising RBL into it at a gate-source voltage near zero
# through the whole precharge. Run vcg-precharge-pattern-1 compares both values.
STORED = 1
START_NS = 1.0
# Each precharge is watched for twice the least PRE_N low time, so that a time up to twice the
# limit is still printed. A time step of at most 0.1 ns put the slowest column at tt_27 0.3% before
# its time at 0.05 ns on sky130A, and 0.2 ns 0.7% to 0.9% before it on both kits, because RBL's
# crossing is interpolated between steps (run vcg-precharge-step-1).
WATCH = 2
MAX_STEP_NS = 0.1


def stimulus(supply, timing):
    """PRE_N falling at START_NS, and the hold of every RBL at 0 V, released as PRE_N starts to
    fall. Returns the waves, the events and the stop time, in ns."""
    edge = timing.edge_ns
    pre_n, hold = Wave(supply, edge), Wave(supply, edge)
    hold.points += [(START_NS, supply), (START_NS + 1e-3, 0.0)]
    falls = pre_n.to(START_NS, 0.0)
    events = {"start": START_NS, "pre_n": falls}
    return {"pre_n": pre_n.text(), "hold": hold.text()}, events, falls + WATCH * timing.precharge_min_ns


def holds():
    """A switch from each RBL to ground, open once the hold falls."""
    return "\n".join(f"shold{c} rbl{c} ground hold 0 hold_switch" for c in range(COLS))


def precharge_array(run, stored=STORED):
    """The precharge time of every column and of the slowest, in ns.

    A column that does not start at 0 V or does not come within PRECHARGED_V of the supply in the
    run prints its reason and leaves time_ns out, so that signoff's row fails as not measured."""
    timing = timing_of(run)
    supply = run.supply
    waves, events, stop = stimulus(supply, timing)
    folder, _ = run.deck("vcg_precharge.sp.j2", "vcg_precharge", array=ARRAY, ports=vcg_access.ports(accessed=None),
                         stored=stored, states=vcg_access.initial_states(lambda c: stored, stored, supply),
                         holds=holds(), shunt=vcg_access.SHUNT.get(run.kit.name, ""),
                         probes=" ".join(f"v(rbl{c})" for c in range(COLS)),
                         tstep=f"{timing.edge_ns / STEPS_PER_EDGE * 1e-9:.6g}", stop=f"{stop * 1e-9:.6g}",
                         tmax=f"{MAX_STEP_NS * 1e-9:.6g}", **waves)
    columns = [f"rbl{c}" for c in range(COLS)]
    time, trace = sim.table(folder / "vcg_precharge.txt", ["pre_n"] + columns)
    time = time * 1e9

    window = time >= events["start"]
    t = time[window]
    watch = stop - events["pre_n"]
    times, notes = {}, []
    for c in range(COLS):
        rbl = trace[f"rbl{c}"][window]
        if rbl[0] > PRECHARGED_V:
            notes.append(f"column {c}: RBL was at {rbl[0]:.3f} V, not 0 V, when the precharge began")
            continue
        reached = entry_time(t, rbl, supply - PRECHARGED_V, above=True)
        if reached is None:
            notes.append(f"column {c}: RBL was not within {1000 * PRECHARGED_V:g} mV of the supply {watch:g} ns "
                         f"after PRE_N fell (it ended at {rbl[-1]:.4f} V)")
            continue
        times[c] = reached - events["pre_n"]

    figures = {f"time_c{c}_ns": times[c] for c in sorted(times)}
    if notes:
        notes.append("no precharge time is printed, because a column did not precharge")
        return Figures(figures, notes=notes)
    slowest, time_ns = worst(times, "max")
    return Figures({"time_ns": time_ns, "slowest_column": slowest, **figures})


def charge_time_of(run, column, stored=STORED):
    """The precharge of one column as the integral of C dV / I from 0 V to within PRECHARGED_V of the
    supply, with PRE_N held low and every cell storing stored, as in the bench.

    Every other RBL follows the swept one through a unity-gain source, because all columns rise
    together in the bench, so the coupling between neighbouring RBLs carries no charge."""
    supply = run.supply
    nodes = vcg_access.ports(accessed=None).split()
    nodes[nodes.index("pre_n")] = "0"
    circuit = [f"xdut {' '.join(nodes)} {ARRAY}", "vdd vdd 0 {supply}", "vss vss 0 0"]
    circuit += [f"efollow{c} rbl{c} 0 rbl{column} 0 1" for c in range(COLS) if c != column]
    nodeset = " ".join(f"v(xdut.q_r{r}_c{c + 1})={stored * supply:.6g} v(xdut.qb_r{r}_c{c + 1})={(1 - stored) * supply:.6g}"
                       for r in range(ROWS) for c in range(COLS))
    # RBL's capacitance on ihp-sg13g2 at tt_27 changed by 4% from 0 V to the supply over 21 points
    # (run vcg-precharge-second-1), and each point costs an operating point of the whole array
    (v_i, current), (v_c, cap) = charge_curves(run, f"vcg_precharge_charge_c{column}", "\n".join(circuit),
                                               f"rbl{column}", 0.0, supply, nodeset=nodeset, points=5, options="klu")
    seconds = charge_time(v_c, cap, v_i, current, 0.0, supply - PRECHARGED_V)
    return {"time_ns": 1e9 * seconds, "cap_ff": 1e15 * float(np.interp(supply / 2, v_c, cap))}
