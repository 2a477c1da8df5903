"""The row decoder bench: every address of both sides of the extracted sram8t_rowdec_32 or
sram8t_rowdec_16, each wordline on the drawn row of VCG cells that it drives in the macro."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from frieze_tile import sim
from frieze_tile.array import DUMMY, FOOT, LIVE, TAP, plan
from frieze_tile.benches.dynamic import Figures, Wave, timing_of
from frieze_tile.build import vcg_family
from frieze_tile.decoder import ADDRESSES, DECODERS, ENABLES, READ, WORDLINES, WRITE
from frieze_tile.extracted import extract
from frieze_tile.measure import MeasureError, worst
from frieze_tile.sizes import default_sizes_file, load_sizes
from frieze_tile.tracks import sheet_ohms, track_width_nm

COLUMNS = 32
# the drawn cells of the load, extracted by the kit's VCG configuration into the run's folder
LOAD_CELLS = ("sram8t_vcg_cell", "sram8t_vcg_dummy_through", "sram8t_foot")
LOAD_CONFIGS = {"sky130A": "sram8t_vcg_sky130", "ihp-sg13g2": "sram8t_vcg_sg13g2"}
# An unselected wordline must stay below this share of the supply, and RGND counts as low within
# it of VSS.
LOW_SHARE = 0.1
# Rows whose wordlines carry their load in one deck. The rest of the decoder's wordlines are left
# without load in that deck, which makes a glitch on them larger, never smaller.
GROUP = 8
# the order of the group's rows, each next address far from the last in its bits
ORDER = (0, 7, 1, 6, 2, 5, 3, 4)
SIDES = (WRITE, READ)
# Windows of a cycle in ns: the address moves with the enable low and settles for SETUP, the
# enable is high for HIGH and low again for LOW before the next address. Each is wider than the
# slowest corner needs, so that a late wordline is measured rather than cut off.
WINDOWS = {"sky130A": {"setup": 5.0, "high": 20.0, "low": 10.0},
           "ihp-sg13g2": {"setup": 2.0, "high": 8.0, "low": 4.0}}
STEPS_PER_EDGE = 4
# Longest time step. Between edges every node idles, and the decoder's thousands of devices
# make each step dear.
MAX_STEP_NS = 0.5


@dataclass(frozen=True)
class Cycle:
    """One cycle of a deck: the address edge, the enable's rising and falling ramps (their
    starts, in ns) and the row that each side selects."""

    start: float
    rise: float
    fall: float
    end: float
    rows: dict


@dataclass(frozen=True)
class RowWire:
    """Nodes of one row's wordlines and RGND along x (nm from the decoder's side), and the wire's
    resistance per nm of each."""

    wwl: tuple
    rwl: tuple
    rgnd: tuple
    ohms_per_nm: dict


def groups(rows):
    """The decks' rows. A row's group is the sum of its two low address bits and its high bits,
    modulo the number of groups, so that every bit moves within a group, and each group's rows
    are taken in the order ORDER."""
    count = rows // GROUP
    members = [sorted(r for r in range(rows) if (r % 4 + r // 4) % count == g) for g in range(count)]
    return [tuple(found[k] for k in ORDER) for found in members]


def read_rows(rows):
    """The row that the read side selects in each cycle of a group: the write side's order turned
    by half a group, so that no row is written and read in one cycle."""
    half = len(rows) // 2
    return tuple(rows[half:] + rows[:half])


def schedule(group, windows, reads=None):
    """Cycles of one deck and its stop time, in ns. The read side takes the rows of reads, or
    those of read_rows."""
    cycles, t = [], 0.0
    period = windows["setup"] + windows["high"] + windows["low"]
    for write_row, read_row in zip(group, reads or read_rows(group), strict=True):
        rise = t + windows["setup"]
        fall = rise + windows["high"]
        cycles.append(Cycle(start=t, rise=rise, fall=fall, end=t + period, rows={WRITE: write_row, READ: read_row}))
        t += period
    return cycles, t


def stimulus(decoder, cycles, supply, edge):
    """Address and enable waves of both sides. Before the first cycle each side's address holds
    the complement of its first row, so that every bit moves at the first edge."""
    bits = decoder.bits
    waves = {}
    for side in SIDES:
        first = cycles[0].rows[side]
        address = [Wave(supply * ((~first >> b) & 1), edge) for b in range(bits)]
        enable = Wave(0.0, edge)
        for cycle in cycles:
            row = cycle.rows[side]
            for b in range(bits):
                address[b].to(cycle.start, supply * ((row >> b) & 1))
            enable.to(cycle.rise, supply)
            enable.to(cycle.fall, 0.0)
        for b in range(bits):
            waves[f"{ADDRESSES[side].lower()}{b}"] = address[b].text()
        waves[ENABLES[side].lower()] = enable.text()
    return waves


def port_nodes(decoder):
    """Deck nodes of the decoder's ports in its order."""
    nodes = []
    for port in decoder.ports():
        name, _, index = port.rstrip("]").partition("[")
        nodes.append(f"{name.lower()}{index}")
    return nodes


def row_wire(kit, sizes, gds, columns=COLUMNS):
    """The wordlines and RGND of one row as the array plans it: tap strips, a dummy column at
    each end and the foot beyond the last tap strip. The decoder drives the row from its left
    side. WWL ends at the last live cell, since the dummy beyond it ties its own WWL to VSS,
    while RWL and RGND pass over that dummy to the foot."""
    lib, fp, cells, _ = vcg_family(kit, sizes)
    layout = plan(lib, fp, cells["sram8t_vcg_cell"], cells["sram8t_vcg_tap"], 1, columns, f"row_{columns}",
                  foot=cells["sram8t_foot"])
    cell_nm = cells["sram8t_vcg_cell"].width
    live = [(x + cell_nm / 2, index) for kind, x, index in layout.columns if kind == LIVE]
    dummy = [x + cell_nm / 2 for kind, x, _ in layout.columns if kind == DUMMY][-1]
    foot = [x + cells["sram8t_foot"].width / 2 for kind, x, _ in layout.columns if kind == FOOT][0]
    if len(live) != columns or not any(kind == TAP for kind, _, _ in layout.columns):
        raise MeasureError(f"the plan of a row of {columns} holds {len(live)} live columns")
    sheet = sheet_ohms(kit)
    ohms = {name: sheet / track_width_nm(kit, gds, label)[0]
            for name, label in (("wwl", "WWL"), ("rwl", "RWL"), ("rgnd", "RGND"))}
    cells_at = tuple((x, f"c{index}") for x, index in live)
    return RowWire(wwl=((0, "pin"),) + cells_at, rwl=((0, "pin"),) + cells_at + ((dummy, "d"), (foot, "f")),
                   rgnd=cells_at + ((dummy, "d"), (foot, "f")), ohms_per_nm=ohms)


def node(net, row, place):
    return f"{net}{row}" if place == "pin" else f"{net}{row}_{place}"


def load_lines(wire, row, supply):
    """The row's wires, cells, dummy and foot, and the .ic of every cell storing 0. WBL is held at
    VSS and WBLB at VDD, so that a write keeps the 0, and RBL is held at VDD, so that a read draws
    the whole row's current through RGND, the most that the foot sinks."""
    lines = [f"* row {row}"]
    for net in ("wwl", "rwl", "rgnd"):
        points = getattr(wire, net)
        for k, ((xa, a), (xb, b)) in enumerate(zip(points, points[1:])):
            lines.append(f"r{net}{row}_{k} {node(net, row, a)} {node(net, row, b)} "
                         f"{wire.ohms_per_nm[net] * (xb - xa):.6g}")
    for _, place in wire.wwl[1:]:
        lines.append(f"x{row}_{place} {node('wwl', row, place)} {node('rwl', row, place)} {node('rgnd', row, place)} "
                     f"vss vdd vdd vdd vss q{row}_{place} qb{row}_{place} sram8t_vcg_cell")
        lines.append(f".ic v(q{row}_{place})=0 v(qb{row}_{place})={supply:.6g}")
    lines.append(f"x{row}_d {node('rwl', row, 'd')} {node('rgnd', row, 'd')} vss vdd vdd vdd vss "
                 "sram8t_vcg_dummy_through")
    lines.append(f"x{row}_f {node('rwl', row, 'f')} {node('rgnd', row, 'f')} vdd vss sram8t_foot")
    return "\n".join(lines)


def far(side, row, wire):
    """The far end of a side's wordline: the last live cell for WWL, the foot for RWL."""
    if side == WRITE:
        return node("wwl", row, wire.wwl[-1][1])
    return node("rwl", row, wire.rwl[-1][1])


def rgnd_far(row, wire):
    """RGND at the live cell farthest from the foot."""
    return node("rgnd", row, wire.rgnd[0][1])


def loaded(cycles):
    """The rows that carry their load in a deck: every row that either side selects."""
    return sorted({cycle.rows[side] for cycle in cycles for side in SIDES})


def probes(decoder, group, wire):
    """The traces of a deck: both enables, every wordline at the decoder's pin, the far end of each
    wordline of the loaded rows in group and RGND of each."""
    names = [ENABLES[side].lower() for side in SIDES]
    names += [f"{WORDLINES[side].lower()}{r}" for side in SIDES for r in range(decoder.rows)]
    names += [far(side, r, wire) for side in SIDES for r in group]
    names += [rgnd_far(r, wire) for r in group]
    return names


def crossing(t, v, level, start, end, rising):
    """First time in [start, end] at which v passes level in the sense that rising names, linearly
    interpolated; None when it does not."""
    inside = np.nonzero((t >= start) & (t <= end))[0]
    for i, j in zip(inside[:-1], inside[1:]):
        if (v[i] < level <= v[j]) if rising else (v[i] > level >= v[j]):
            return float(t[i] + (t[j] - t[i]) * (level - v[i]) / (v[j] - v[i]))
    return None


def check_traces(t, traces, names):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 3:
        raise MeasureError("rowdec: the time must be one sequence, at least 3 long")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("rowdec: time must be finite and rise at every step")
    found = {}
    for name in names:
        if name not in traces:
            raise MeasureError(f"rowdec: no trace of {name}")
        v = np.asarray(traces[name], dtype=float)
        if v.shape != t.shape:
            raise MeasureError(f"rowdec: the trace of {name} has {v.size} points, the time {t.size}")
        if not np.all(np.isfinite(v)):
            raise MeasureError(f"rowdec: not a number in the trace of {name}")
        found[name] = v
    return t, found


def wordline_nodes(decoder, group, wire):
    """Every probed wordline node with its side and row."""
    found = {f"{WORDLINES[side].lower()}{r}": (side, r) for side in SIDES for r in range(decoder.rows)}
    found.update({far(side, r, wire): (side, r) for side in SIDES for r in group})
    return found


def measure(t, traces, cycles, decoder, wire, supply, edge):
    """Figures of one deck from its traces, in ns and shares of the supply.

    In each cycle, each side's selected wordline must cross half the supply at its far end after
    its enable does, within the enable's high window, and be below LOW_SHARE of the supply at the
    pin and at the far end when the cycle ends. Its time runs from the enable at half the supply.
    The selected row's RGND, at the cell farthest from the foot, must fall to LOW_SHARE of the
    supply within the read enable's high window and stay there until the enable falls; its time
    runs from the read enable at half the supply. Every other wordline, and the selected ones
    until their enable crosses half the supply, is unselected, and the greatest level of any of
    them over the whole deck is the unselected share."""
    group = loaded(cycles)
    t, traces = check_traces(t, traces, probes(decoder, group, wire))
    if not (t[0] <= cycles[0].start and cycles[-1].end <= t[-1]):
        raise MeasureError(f"rowdec: the trace covers {t[0]:g} to {t[-1]:g} ns, not the cycles up to "
                           f"{cycles[-1].end:g} ns")
    nodes = wordline_nodes(decoder, group, wire)
    half, low = supply / 2, LOW_SHARE * supply
    times = {side: {} for side in SIDES}
    rgnd, notes, levels = {}, [], {}
    for k, cycle in enumerate(cycles):
        window = (t >= cycle.start) & (t <= cycle.end)
        launched = {}
        for side in SIDES:
            row, net = cycle.rows[side], WORDLINES[side]
            at = crossing(t, traces[ENABLES[side].lower()], half, cycle.rise - edge, cycle.rise + 2 * edge, rising=True)
            if at is None:
                raise MeasureError(f"rowdec: {ENABLES[side]} does not cross half the supply in cycle {k}")
            launched[side] = at
            top = crossing(t, traces[far(side, row, wire)], half, at, cycle.fall + edge / 2, rising=True)
            if top is None:
                notes.append(f"{net}[{row}] does not reach half the supply at its far end while {ENABLES[side]} is high")
            else:
                times[side][row] = top - at
            for name in (f"{net.lower()}{row}", far(side, row, wire)):
                if np.interp(cycle.end, t, traces[name]) > low:
                    notes.append(f"{net}[{row}] is above {LOW_SHARE:g} of the supply at node {name} when its cycle ends")
            if side == READ:
                found = rgnd_time(t, traces[rgnd_far(row, wire)], at, cycle.fall + edge / 2, low)
                if found is None:
                    notes.append(f"RGND of row {row} is not within {LOW_SHARE:g} of the supply of VSS from the "
                                 f"first time it gets there until REN falls")
                else:
                    rgnd[row] = found
        for name, (side, row) in nodes.items():
            span = window & (t <= launched[side]) if row == cycle.rows[side] else window
            levels[(SIDES.index(side), row, k)] = max(levels.get((SIDES.index(side), row, k), -np.inf),
                                                      float(np.max(traces[name][span])) / supply)

    (side, row, cycle), share = worst(levels, "max")
    figures = Figures({"unselected_share": share, "unselected_side": side, "unselected_row": row,
                       "unselected_cycle": cycle, "rises": sum(len(found) for found in times.values()),
                       "rgnd_falls": len(rgnd), "errors": len(notes)}, notes=notes)
    if notes:
        return figures
    for side, name in ((WRITE, "write"), (READ, "read")):
        figures[f"{name}_row"], figures[f"{name}_time_ns"] = worst(times[side], "max")
    figures["time_ns"] = max(figures["write_time_ns"], figures["read_time_ns"])
    figures["rgnd_row"], figures["rgnd_ns"] = worst(rgnd, "max")
    return figures


def rgnd_time(t, v, since, until, level):
    """Time from since until v enters level or below for good, judged up to until; None when it is
    not there at until."""
    window = (t >= since) & (t <= until)
    ts, vs = t[window], v[window]
    if len(ts) < 2 or vs[-1] > level:
        return None
    above = np.nonzero(vs > level)[0]
    if len(above) == 0:
        return 0.0
    i = above[-1]
    return float(ts[i] + (ts[i + 1] - ts[i]) * (vs[i] - level) / (vs[i] - vs[i + 1])) - since


FIRST = ("time_ns", "unselected_share", "rgnd_ns", "rises", "rgnd_falls", "errors")


def combine(parts):
    """Figures of the whole bench from those of its decks: the worst of each with the row that set
    it, and the counts summed. An error in any deck leaves every time out."""
    notes = [note for part in parts for note in part.notes]
    figures = {name: sum(part[name] for part in parts) for name in ("rises", "rgnd_falls", "errors")}
    deck, figures["unselected_share"] = worst({k: part["unselected_share"] for k, part in enumerate(parts)}, "max")
    for name in ("unselected_side", "unselected_row"):
        figures[name] = parts[deck][name]
    if not notes:
        for time, row in (("write_time_ns", "write_row"), ("read_time_ns", "read_row"), ("rgnd_ns", "rgnd_row")):
            deck, figures[time] = worst({k: part.get(time) for k, part in enumerate(parts)}, "max")
            figures[row] = parts[deck][row]
        figures["time_ns"] = max(figures["write_time_ns"], figures["read_time_ns"])
    order = [name for name in FIRST if name in figures] + sorted(name for name in figures if name not in FIRST)
    return Figures({name: figures[name] for name in order}, notes=notes)


def loads(run):
    """The extracted load cells, made in the run's folder from the designs file's sizes."""
    sizes_file = default_sizes_file(run.kit.name)
    sizes = load_sizes(sizes_file, run.kit)
    folder = Path(run.folder) / "load"
    paths = extract(run.kit, sizes, run.timing, folder, list(LOAD_CELLS), config=LOAD_CONFIGS[run.kit.name])
    text = "\n".join(Path(paths[cell]).read_text() for cell in LOAD_CELLS)
    netlist = folder / "load.spice"
    netlist.write_text(text)
    gds = folder / "build" / run.kit.name / "gds" / "sram8t_vcg_cell.gds"
    return netlist, row_wire(run.kit, sizes, gds)


def deck_values(run, decoder, cycles, stop, wire, netlist, step_ns=MAX_STEP_NS):
    edge = timing_of(run).edge_ns
    waves = stimulus(decoder, cycles, run.supply, edge)
    sources = "\n".join(f"v{name} {name} 0 pwl({text})" for name, text in waves.items())
    rows = loaded(cycles)
    return dict(decoder=decoder.name, ports=" ".join(port_nodes(decoder)), loads=str(netlist), sources=sources,
                rows="\n".join(load_lines(wire, row, run.supply) for row in rows),
                group=" ".join(str(r) for r in rows), columns=COLUMNS,
                tstep=f"{edge / STEPS_PER_EDGE * 1e-9:.6g}", stop=f"{stop * 1e-9:.6g}", tmax=f"{step_ns * 1e-9:.6g}",
                probes=" ".join(f"v({n})" for n in probes(decoder, rows, wire)))


def run_group(run, decoder, group, wire, netlist, name):
    cycles, stop = schedule(group, WINDOWS[run.kit.name])
    folder, _ = run.deck("rowdec.sp.j2", name, measures="", **deck_values(run, decoder, cycles, stop, wire, netlist))
    time, traces = sim.table(folder / "rowdec.txt", probes(decoder, loaded(cycles), wire))
    return measure(time * 1e9, traces, cycles, decoder, wire, run.supply, timing_of(run).edge_ns)


def rowdec(run):
    if run.cell not in DECODERS:
        raise MeasureError(f"rowdec: {run.cell} is not one of {', '.join(DECODERS)}")
    decoder = DECODERS[run.cell]
    netlist, wire = loads(run)
    parts = [run_group(run, decoder, group, wire, netlist, f"rowdec_{k}") for k, group in enumerate(groups(decoder.rows))]
    return combine(parts)


# The second method: one cycle on a finer step, its figures taken by measure() and by ngspice's
# own meas statements.
SECOND_STEP_NS = 0.05


def measures(decoder, cycle, wire, supply, edge):
    """meas statements of one cycle's times and of the top of every unselected wordline, with
    their names."""
    half = f"{supply / 2:.6g}"
    w, r = cycle.rows[WRITE], cycle.rows[READ]
    lines = [f"meas tran write_ns trig v(wen) val={half} rise=1 targ v(wwl{w}_c{COLUMNS - 1}) val={half} rise=1",
             f"meas tran read_ns trig v(ren) val={half} rise=1 targ v(rwl{r}_f) val={half} rise=1",
             f"meas tran rgnd_ns trig v(ren) val={half} rise=1 targ v(rgnd{r}_c0) val={LOW_SHARE * supply:.6g} fall=1"]
    names = ["write_ns", "read_ns", "rgnd_ns"]
    for name, (side, row) in wordline_nodes(decoder, sorted({w, r}), wire).items():
        end = cycle.rise + edge / 2 if row == cycle.rows[side] else cycle.end
        lines.append(f"meas tran top_{name} max v({name}) from=0 to={end * 1e-9:.6g}")
        names.append(f"top_{name}")
    return "\n".join(lines), names


def second(run, write_row, read_row):
    """One cycle that writes write_row and reads read_row, measured by measure() and by meas
    statements. Returns both sets of figures, in ns and shares of the supply."""
    decoder = DECODERS[run.cell]
    netlist, wire = loads(run)
    edge = timing_of(run).edge_ns
    cycles, stop = schedule((write_row,), WINDOWS[run.kit.name], reads=(read_row,))
    text, names = measures(decoder, cycles[0], wire, run.supply, edge)
    values = deck_values(run, decoder, cycles, stop, wire, netlist, step_ns=SECOND_STEP_NS)
    folder, log = run.deck("rowdec.sp.j2", "rowdec_second", measures=text, **values)
    time, traces = sim.table(folder / "rowdec.txt", probes(decoder, loaded(cycles), wire))
    figures = measure(time * 1e9, traces, cycles, decoder, wire, run.supply, edge)
    found = sim.values(log, names)
    meas = {"write_time_ns": found["write_ns"] * 1e9, "read_time_ns": found["read_ns"] * 1e9,
            "rgnd_ns": found["rgnd_ns"] * 1e9,
            "unselected_share": max(value for name, value in found.items() if name.startswith("top_")) / run.supply}
    return figures, meas
