"""The access bench of the VCG array: whole-row reads of the extracted sram8t_vcg_array_16x16.

Every cell starts in its stored value by .ic, so that the run holds one precharge and one read,
and every column of the accessed row is read and timed at once."""

import numpy as np

from frieze_tile import netlist, sim
from frieze_tile.benches.access import WINDOW_NS, access_limit_ns, read_figures
from frieze_tile.benches.dynamic import Figures, Wave, timing_of
from frieze_tile.measure import worst

ARRAY = "sram8t_vcg_array_16x16"
LIMITS = {"sky130A": "sram8t_vcg_sky130", "ihp-sg13g2": "sram8t_vcg_sg13g2"}
ROWS = COLS = 16
# the row farthest from the precharge, which stands above the last row
ROW = 0
STEPS_PER_EDGE = 4
# Two reads, each of the whole row. In the first the row stores 0 in every column, so it draws
# the current of all 16 read stacks through RGND and the foot, and the other cells of every
# column store 0: with RGND at VDD such a cell holds RDN at the supply through RDG, so its off
# RDA charges a falling RBL. In the second the row stores 0 and 1 in alternate columns and the
# other cells store 1, which leaves RDN floating between two off devices, so a read of 1 is held
# against the leakage of the accessed cell alone and a read of 0 sees the least leakage.
PATTERNS = (("row0_most", lambda c: 0, 0), ("alternate_least", lambda c: c % 2, 1))
# A shunt at every node lets the operating point converge without gmin stepping. On
# ihp-sg13g2 the array with the drawn foot and the VSS straps failed gmin and source stepping
# at ss_m40 without it, and with it gave the same time at ff_125 to 0.01% (run vcg-access-4).
SHUNT = {"sky130A": "1e15", "ihp-sg13g2": "1e15"}
# RBL floats through the longest wait, where only leakage moves it
MAX_STEP_NS = 0.5


def stimulus(supply, timing, access_ns):
    """PRE_N and RWL of one read with RBL at 0 V at the start: the least PRE_N low time, then the
    longest wait before RWL. Returns the waves, the events and the stop time, in ns."""
    edge = timing.edge_ns
    pre_fall = 1.0
    pre_n, rwl = Wave(supply, edge), Wave(0.0, edge)
    pre_n.to(pre_fall, 0.0)
    released = pre_n.to(pre_fall + timing.precharge_min_ns, supply)
    rwl_at = rwl.to(released - edge / 2 + timing.rwl_wait_max_ns(access_ns), supply)
    events = {"release": released, "rwl": rwl_at, "end": rwl_at + WINDOW_NS}
    return {"pre_n": pre_n.text(), "rwl": rwl.text()}, events, events["end"] + edge


def ports():
    """Deck nodes for the array's ports: the accessed row's RWL is driven, every other wordline is
    held low, the write bitlines idle at the supply and each RGND is left to its foot."""
    nodes = []
    for port in netlist.array_ports(ROWS, COLS, rgnd=True):
        name, _, index = port.rstrip("]").partition("[")
        if name == "RWL":
            nodes.append("rwl" if int(index) == ROW else "0")
        elif name == "WWL":
            nodes.append("0")
        elif name in ("WBL", "WBLB"):
            nodes.append("vdd")
        else:
            nodes.append(f"{name.lower()}{index}")
    return " ".join(nodes)


def initial_states(row_values, neighbours, supply):
    """.ic of every live cell's storage nodes and of every RBL at 0 V."""
    parts = []
    for r in range(ROWS):
        for c in range(COLS):
            stored = row_values(c) if r == ROW else neighbours
            parts.append(f"v(xdut.q_r{r}_c{c + 1})={stored * supply:.6g} v(xdut.qb_r{r}_c{c + 1})={(1 - stored) * supply:.6g}")
    parts += [f"v(rbl{c})=0" for c in range(COLS)]
    return "\n".join(f".ic {part}" for part in parts)


def read_row(run, name, row_values, neighbours, access_ns):
    """One read of the whole row; returns the time in ns, the traces and the events."""
    timing = timing_of(run)
    waves, events, stop = stimulus(run.supply, timing, access_ns)
    probes = " ".join([f"v(rbl{c})" for c in range(COLS)] + [f"v(xdut.qb_r{ROW}_c{c + 1})" for c in range(COLS)])
    folder, _ = run.deck("vcg_access.sp.j2", name, array=ARRAY, ports=ports(), row=ROW,
                         states=initial_states(row_values, neighbours, run.supply), probes=probes,
                         shunt=SHUNT.get(run.kit.name, ""),
                         tstep=f"{timing.edge_ns / STEPS_PER_EDGE * 1e-9:.6g}", stop=f"{stop * 1e-9:.6g}",
                         tmax=f"{MAX_STEP_NS * 1e-9:.6g}", **waves)
    columns = [f"rbl{c}" for c in range(COLS)] + [f"qb{c}" for c in range(COLS)] + ["rgnd"]
    time, trace = sim.table(folder / "vcg_access.txt", ["rwl", "pre_n"] + columns)
    return time * 1e9, trace, events


def vcg_access(run):
    """The slowest read of 0 of any column in both reads, the lowest RBL of any column before RWL,
    the least swing between a read of 1 and the highest read of 0, and RGND at the far end of the
    row when the slowest 0 of each read passes 50 mV.

    A failed read prints its reason and leaves time_ns out, so that signoff's read_access row
    fails as not measured."""
    supply = run.supply
    access_ns = access_limit_ns(run.kit.name, config=LIMITS[run.kit.name])
    zeros, ones, notes, lowest, rgnd = {}, {}, [], {}, {}
    for name, row_values, neighbours in PATTERNS:
        time, trace, events = read_row(run, name, row_values, neighbours, access_ns)
        for c in range(COLS):
            value = row_values(c)
            column = {"rbl": trace[f"rbl{c}"], "qb": trace[f"qb{c}"]}
            found, reason = read_figures(time, column, events, value, supply)
            if reason:
                notes.append(f"{name}, column {c}: {reason}")
            (ones if value else zeros)[(name, c)] = found
            lowest[(name, c)] = found["rbl_low_mv"]
        times = {c: zeros[(name, c)].get("time_ns") for c in range(COLS) if not row_values(c)}
        if all(t is not None for t in times.values()):
            slowest = worst(times, "max")[1]
            rgnd[name] = float(np.interp(events["rwl"] + slowest, time, trace["rgnd"]))

    figures = {"rbl_before_rwl_mv": worst(lowest, "min")[1]}
    for name, level in rgnd.items():
        figures[f"{name}_rgnd_mv"] = 1000 * level
    highest_zero = worst({key: found["rbl_swing_mv"] for key, found in zeros.items()}, "max")[1]
    figures["swing_mv"] = worst({key: found["rbl_swing_mv"] for key, found in ones.items()}, "min")[1] - highest_zero
    if notes:
        notes.append("no access time is printed, because a read failed")
        return Figures(figures, notes=notes)

    for name, _, _ in PATTERNS:
        key, figures[f"{name}_time_ns"] = worst({key: found["time_ns"] for key, found in zeros.items()
                                                 if key[0] == name}, "max")
        figures[f"{name}_slowest_column"] = key[1]
    name = worst({name: figures[f"{name}_time_ns"] for name, _, _ in PATTERNS}, "max")[0]
    figures["time_ns"] = figures[f"{name}_time_ns"]
    figures["qb_v"] = zeros[(name, figures[f"{name}_slowest_column"])]["qb_v"]
    order = sorted(figures, key=lambda key: (key not in ("time_ns", "rbl_before_rwl_mv", "swing_mv"), key))
    return Figures({key: figures[key] for key in order})
