"""Characterisation of the column and the arrays on their extracted netlists, one corner at a time.

Every simulation goes through the lib_arcs bench template on the netlist that `signoff extract`
writes, which is the one that signoff's models group simulates again."""

import math
import re
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from frieze_tile import sim
from frieze_tile.build import ARRAYS, SLICES
from frieze_tile.errors import InputError
from frieze_tile.extracted import CONFIGS, ROOT
from frieze_tile.liberty import measure
from frieze_tile.liberty.library import SLEW_HIGH_PCT, SLEW_LOW_PCT, Cell, Corner, Table
from frieze_tile.measure import MeasureError
from frieze_tile.netlist import array_ports

# grids: input slews in ns by the library's thresholds, and loads on RBL in pF
SLEWS = (0.03, 0.12, 0.48)
LOADS = (0.001, 0.008, 0.032)
# start of every input ramp of an arc, and the longest time steps of arcs, writes and charges
START_NS = 0.2
ARC_STEP_NS = 0.01
WRITE_STEP_NS = 0.05
CHARGE_STEP_NS = 0.02
# longest transient of one arc, so that an edge that never comes ends the run
LONGEST_NS = 200.0
# A read arc starts with a precharge of this length, and RWL rises READ_WAIT_NS after its
# release. PRE_N rising lifts RBL above the supply through the precharge pfet's gate overlap, and
# leakage then brings it back, so the arc shortens with the wait. At ff_125 on sky130A, where this
# is fastest, the delay at slew 0.12 ns and 1 fF falls from 0.922 ns 0.1 ns after the release to
# 0.846 ns after 45 ns, the longest wait of the design (run wait-probe). A wait of 3 ns gives
# 0.880 ns, within 4.5% of both ends.
PRECHARGE_NS = 2.0
READ_WAIT_NS = 3.0
# PRE_N starts to fall this soon after RWL is low, because leakage charges the floating RBL at
# the hot fast corners (23 mV in 1 ns at ff_125 on sky130A, run check-1)
PRECHARGE_GAP_NS = 0.05
# stored value of the rows not read: a stored 1 holds the read stack's gate off, so it leaks
# least into RBL and the read is slowest
QUIET = 1
# a precharge is slowest against rows that store 0, whose read stacks are on below RDA
LEAKY = 0
# setup and hold searches: a coarse sweep, then a fine one inside the step where the write
# turns from failing to passing. The setup is searched with the new data leaving HOLD_LATEST
# after WWL falls, when WWL has long reached 0 V, and the hold with the new data arriving at
# that setup, so that data valid from the setup before WWL falls to the hold after it is
# written. The setup is not searched with the data held to the end: at its least value the cell
# was left so near its balance on sky130A at ss_m40 (Q 0.096 V, QB 0.121 V 2 ns after WWL fell,
# run liberty-probe-2) that the data leaving even 0.4 ns after WWL fell turned the write back.
# The hold's sweep starts where the data is valid for one edge only, the shortest window that
# the design's edges draw, and a write that passes there has that window for its hold.
SETUP_SPAN = (-0.2, 1.4)
HOLD_LATEST = 0.4
# a data window within this of one edge is drawn as one edge
WINDOW_TOLERANCE_NS = 1e-6
# a stated setup or hold is rounded up onto this grid, so that the sums of the sweeps' steps
# leave no remainder of rounding in the Liberty
STATED_STEP_NS = 1e-4
COARSE = 9
FINE = 9
# a write is judged this long after WWL falls, by the sign of Q - QB
JUDGE_AFTER_NS = 2.0
# the cell whose writes are timed: every live cell of a column has the same bitlines and wordline
WRITTEN = (0, 0)
LEAKAGE_PATTERNS = ("zeros", "ones", "checker")
CAPACITANCE_PINS = ("WWL", "RWL", "WBL", "WBLB", "PRE_N")
# Every transient ends on a whole number of STOP_GRID_NS. At a stop time of 39.815 ns ngspice
# failed a precharge arc at ff_125 on sky130A with "timestep too small" at the stop time itself,
# where the time steps left a remainder of rounding, while the same deck ran to 39.9 ns.
STOP_GRID_NS = 0.1


def dimensions(cell):
    for name, rows, cols in ARRAYS + SLICES:
        if name == cell:
            return rows, cols
    raise InputError(f"cell {cell!r} is not one of {', '.join(name for name, _, _ in ARRAYS)}")


def column_of(cell):
    """The netlist whose first live column gives the cell's read, precharge and write figures.

    A column is its own. An array's is the slice of its row count, whose first live column has
    a tap strip beside its RBL, as the slowest columns of the array have."""
    rows, cols = dimensions(cell)
    if cols == 1:
        return cell
    for name, slice_rows, _ in SLICES:
        if slice_rows == rows:
            return name
    raise InputError(f"no slice of {rows} rows is built for {cell}")


def corners_of(kit_name, folder=None):
    """Corners of the kit's locked limits file, by name, in the file's order."""
    path = Path(folder or ROOT / "signoff") / f"{CONFIGS[kit_name]}.limits.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise InputError(f"limits file {path} cannot be read: {err}") from None
    corners = {}
    for entry in data.get("corner", ()):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: a corner lacks a name, process, vdd or temp") from None
    if not corners:
        raise InputError(f"{path} holds no corner")
    return corners


def node(port):
    return port.lower().replace("[", "_").replace("]", "")


def state_node(kind, row, col):
    """Storage net of a live cell in the extracted netlist; live columns start at c1."""
    return f"xdut.{kind}_r{row}_c{col + 1}"


@dataclass(frozen=True)
class Job:
    """One cell at one corner, with the folder that holds its runs."""

    kit: object
    cell: str
    corner: Corner
    netlist: Path
    folder: Path
    timing: object
    access_ns: float

    @property
    def rows(self):
        return dimensions(self.cell)[0]

    @property
    def cols(self):
        return dimensions(self.cell)[1]

    @property
    def supply(self):
        return self.corner.vdd

    def header(self):
        """The model header of the corner, written once and whole before any deck can read it."""
        path = self.folder / "header.spice"
        if not path.is_file():
            self.folder.mkdir(parents=True, exist_ok=True)
            partial = path.with_suffix(f".{threading.get_ident()}.part")
            partial.write_text(sim.model_header(self.kit, self.corner.process, self.corner.temp))
            partial.replace(path)
        return path

    def ports(self):
        return array_ports(self.rows, self.cols)

    def levels(self, **overrides):
        """Constant level of every input port, in volts: the quiet state of the array."""
        supply = self.supply
        levels = {}
        for port in array_ports(self.rows, self.cols):
            base = port.split("[")[0]
            if base in ("VDD", "VSS", "RBL"):
                continue
            levels[port] = supply if base in ("PRE_N", "WBL") else 0.0
        levels.update(overrides)
        return levels

    def deck(self, name, title, waves, runs, ic="", loads=(), stops=False, nodeset=""):
        """Run one deck of transients; waves maps each input port to its pwl text."""
        ports = " ".join("vdd" if p == "VDD" else "vss" if p == "VSS" else node(p)
                         for p in array_ports(self.rows, self.cols))
        sources = [(node(port), node(port), wave) for port, wave in waves.items()]
        text = sim.render("lib_arcs.sp.j2", header=self.header(), netlist=self.netlist, corner=self.corner.name,
                          supply=f"{self.supply:.6g}", cell=self.cell, title=title, ports=ports, sources=sources,
                          loads=loads, ic=ic, nodeset=nodeset, runs=runs)
        folder = self.folder / name
        sim.run(text, folder, self.kit, name, stops=stops)
        return folder


def constant(level):
    return f"0 {level:.6g}"


def ramp(start, duration, low, high):
    return f"0 {low:.6g} {start * 1e-9:.6g} {low:.6g} {(start + duration) * 1e-9:.6g} {high:.6g}"


def pwl(points):
    return " ".join(f"{t * 1e-9:.6g} {v:.6g}" for t, v in points)


def stored(job, values):
    """An .ic text that sets every live cell to values[(row, col)] and RBL to the supply."""
    supply = job.supply
    parts = []
    for (row, col), value in sorted(values.items()):
        parts.append(f"v({state_node('q', row, col)})={value * supply:.6g}")
        parts.append(f"v({state_node('qb', row, col)})={(1 - value) * supply:.6g}")
    return " ".join(parts)


def pattern(job, name):
    if name == "zeros":
        return {(r, c): 0 for r in range(job.rows) for c in range(job.cols)}
    if name == "ones":
        return {(r, c): 1 for r in range(job.rows) for c in range(job.cols)}
    if name == "checker":
        return {(r, c): (r + c) % 2 for r in range(job.rows) for c in range(job.cols)}
    raise InputError(f"no stored pattern {name!r}")


def on_grid(value, step=STOP_GRID_NS):
    """A time in ns rounded up to a whole number of step, a stop time by default."""
    return math.ceil(round(value / step, 6)) * step


def transient(file, vectors, step, stop, tmax, alter=(), until=""):
    """One run of a deck: its alter lines, a transient to stop rounded up onto the grid and the
    wrdata of vectors into file (times in ns)."""
    stop = on_grid(stop)
    return {"alter": list(alter), "until": until,
            "analysis": f"tran {step * 1e-9:.6g} {stop * 1e-9:.6g} 0 {tmax * 1e-9:.6g}",
            "output": f"wrdata {file} {' '.join(vectors)}"}


def arc_tables(job, name, title, pin, output, waves, ic, falling_in, falling_out, at=START_NS):
    """Delay and slew tables of output against pin over the grid, one transient for each point.

    The input ramp starts at `at` (ns)."""
    supply = job.supply
    low, high = (supply, 0.0) if falling_in else (0.0, supply)
    # each run stops once the output has passed its far slew threshold by half the way to the rail
    far = (SLEW_LOW_PCT / 200 if falling_out else (100 + SLEW_HIGH_PCT) / 200) * supply
    until = f"v({node(output)}) {'<' if falling_out else '>'} {far:.6g}"
    runs, points = [], []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            duration = measure.ramp_time(slew)
            wave = ramp(at, duration, low, high)
            file = f"arc_{i}_{j}.txt"
            runs.append(transient(file, [f"v({node(pin)})", f"v({node(output)})"], min(duration / 20, 0.01),
                                  LONGEST_NS, ARC_STEP_NS, until=until,
                                  alter=[f"alter @v{node(pin)}[pwl] = [ {wave} ]", f"alter cload {load * 1e-12:.6g}"]))
            points.append((i, j, file))
    waves = dict(waves)
    waves[pin] = ramp(at, measure.ramp_time(SLEWS[0]), low, high)
    folder = job.deck(name, title, waves, runs, ic, loads=[("load", node(output), f"{LOADS[0] * 1e-12:.6g}")],
                      stops=True)
    delays = np.zeros((len(SLEWS), len(LOADS)))
    slews = np.zeros_like(delays)
    for i, j, file in points:
        t, trace = sim.table(folder / file, ["in", "out"])
        t = t * 1e9
        delays[i, j] = measure.delay(t, trace["in"], trace["out"], supply, not falling_in, not falling_out)
        start = measure.crossing(t, trace["in"], supply / 2, not falling_in)
        slews[i, j] = measure.slew(t, trace["out"], supply, not falling_out, after=start)
    return Table(SLEWS, LOADS, delays), Table(SLEWS, LOADS, slews)


def read_arc(job, row, col, wait=READ_WAIT_NS):
    """RBL[col] falling after RWL[row] rises, with a stored 0 on the row and QUIET everywhere else.

    RBL is precharged through PRE_N before the read, not set by .ic: PRE_N rising lifts RBL
    above the supply through the precharge pfet's gate overlap, which made the read about 50 ps
    slower at tt_27 on sky130A."""
    values = {(r, c): QUIET for r in range(job.rows) for c in range(job.cols)}
    values[(row, col)] = 0
    ic = stored(job, values) + " " + " ".join(f"v({node(f'RBL[{c}]')})={job.supply:.6g}" for c in range(job.cols))
    waves = {port: constant(level) for port, level in job.levels().items()}
    edge = job.timing.edge_ns
    fall = START_NS
    release = fall + edge + PRECHARGE_NS
    waves["PRE_N"] = pwl([(0, job.supply), (fall, job.supply), (fall + edge, 0.0), (release, 0.0),
                          (release + edge, job.supply)])
    name = f"read_r{row}_c{col}" + ("" if wait == READ_WAIT_NS else f"_w{wait:g}")
    return arc_tables(job, name, f"read of row {row}, column {col}", f"RWL[{row}]",
                      f"RBL[{col}]", waves, ic, falling_in=False, falling_out=True, at=release + edge + wait)


def precharge_arc(job, col):
    """RBL[col] rising from 0 V after PRE_N falls, with every cell storing LEAKY.

    The precharge follows a read of row 0, whose RWL falls PRECHARGE_GAP_NS before PRE_N starts
    to fall, as the array is used. RWL falling kicks RBL below 0 V through RDA's gate overlap,
    which made the precharge 3 to 5% slower than one from RBL set to 0 V by .ic on sky130A (runs
    check-2 and liberty-arrays-3)."""
    values = {(r, c): LEAKY for r in range(job.rows) for c in range(job.cols)}
    ic = stored(job, values) + " " + " ".join(f"v({node(f'RBL[{c}]')})=0" for c in range(job.cols))
    waves = {port: constant(level) for port, level in job.levels().items()}
    edge = job.timing.edge_ns
    waves["RWL[0]"] = pwl([(0, job.supply), (START_NS, job.supply), (START_NS + edge, 0.0)])
    return arc_tables(job, f"precharge_c{col}", f"precharge of column {col}", "PRE_N", f"RBL[{col}]", waves, ic,
                      falling_in=True, falling_out=False, at=START_NS + edge + PRECHARGE_GAP_NS)


def data_points(fall, edge, old, new, setup, hold=None):
    """Points (ns, V) of a write bitline that carries new from setup ns before fall until hold ns
    after it, or to the end of the run where hold is None, and old outside; each time is where an
    edge crosses half the way. A window of one edge is a triangle that reaches new at one instant;
    a shorter one cannot be drawn with the design's edges and fails."""
    arrive = fall - setup
    points = [(0, old), (arrive - edge / 2, old)]
    if hold is None:
        return points + [(arrive + edge / 2, new)]
    leave = fall + hold
    if leave - arrive < edge - WINDOW_TOLERANCE_NS:
        raise InputError(f"a data window of {leave - arrive:.4g} ns from a setup of {setup:g} ns to a hold of "
                         f"{hold:g} ns is shorter than one edge of {edge:g} ns")
    if leave - arrive <= edge + WINDOW_TOLERANCE_NS:
        return points + [((arrive + leave) / 2, new), (leave + edge / 2, old)]
    return points + [(arrive + edge / 2, new), (leave - edge / 2, new), (leave + edge / 2, old)]


def write_waves(job, row, col, value, setup, hold=None):
    """WWL[row] and the bitline pair of col for one write of value against a cell storing the other.

    The pair turns to value setup ns before WWL falls through half the supply, and back hold ns
    after that crossing, or never where hold is None (data_points). Returns the waves and the
    time of the WWL crossing, in ns."""
    supply, edge, pulse = job.supply, job.timing.edge_ns, job.timing.write_pulse_ns
    rise = 1.0
    fall = rise + edge / 2 + pulse
    wwl = pwl([(0, 0), (rise, 0), (rise + edge, supply), (fall - edge / 2, supply), (fall + edge / 2, 0)])
    old, new = (1 - value) * supply, value * supply
    wbl = data_points(fall, edge, old, new, setup, hold)
    wblb = [(t, supply - v) for t, v in wbl]
    return {f"WWL[{row}]": wwl, f"WBL[{col}]": pwl(wbl), f"WBLB[{col}]": pwl(wblb)}, fall


def writes(job, row, col, value, windows, name, title):
    """Whether each write leaves value stored; windows holds a (setup, hold) pair for each write,
    as write_waves takes them. One deck for the whole sweep."""
    values = {(r, c): QUIET for r in range(job.rows) for c in range(job.cols)}
    values[(row, col)] = 1 - value
    ic = stored(job, values)
    waves = {port: constant(level) for port, level in job.levels().items()}
    runs = []
    q, qb = state_node("q", row, col), state_node("qb", row, col)
    for k, (setup, hold) in enumerate(windows):
        changed, fall = write_waves(job, row, col, value, setup, hold)
        if k == 0:
            waves.update(changed)
        runs.append(transient(f"write_{k}.txt", [f"v({q})", f"v({qb})"], job.timing.edge_ns / 20,
                              fall + JUDGE_AFTER_NS, WRITE_STEP_NS,
                              alter=[f"alter @v{node(port)}[pwl] = [ {wave} ]" for port, wave in changed.items()]))
    folder = job.deck(name, title, waves, runs, ic)
    results = []
    for k in range(len(windows)):
        _, trace = sim.table(folder / f"write_{k}.txt", ["q", "qb"])
        results.append(bool(trace["q"][-1] > trace["qb"][-1]) == bool(value))
    return results


def boundary(offsets, passed, what):
    """The step of a rising sweep where the write turns from failing to passing for good."""
    if len(offsets) != len(passed) or len(offsets) < 2:
        raise MeasureError(f"{what}: {len(offsets)} offsets and {len(passed)} results")
    if not passed[-1]:
        raise MeasureError(f"{what}: the write fails even at {offsets[-1]:g} ns")
    if passed[0]:
        raise MeasureError(f"{what}: the write passes already at {offsets[0]:g} ns, below the sweep")
    last_fail = max(k for k, ok in enumerate(passed) if not ok)
    return offsets[last_fail], offsets[last_fail + 1]


def search(job, row, col, value, kind, span, window, floor=False):
    """Least offset of span that writes value, to the fine step, in ns; window(offset) gives the
    (setup, hold) pair of each write. Where floor is set, a write that passes already at the
    start of span gives that start; otherwise it fails the search."""
    what = f"{kind} of writing {value} into row {row}, column {col}"
    coarse = [float(x) for x in np.linspace(*span, COARSE)]
    passed = writes(job, row, col, value, [window(x) for x in coarse], f"{kind}{value}_r{row}_c{col}_a", what)
    if floor and passed[0] and all(passed):
        return coarse[0]
    low, high = boundary(coarse, passed, what)
    fine = [float(x) for x in np.linspace(low, high, FINE)]
    low, high = boundary(fine, writes(job, row, col, value, [window(x) for x in fine],
                                      f"{kind}{value}_r{row}_c{col}_b", what), what)
    return high


def hold_span(job, setup):
    """The hold's sweep for data arriving setup ns before WWL falls: from a window of one edge to
    HOLD_LATEST."""
    first = job.timing.edge_ns - setup
    if first >= HOLD_LATEST:
        raise MeasureError(f"a setup of {setup:g} ns leaves no hold to search below {HOLD_LATEST:g} ns")
    return first, HOLD_LATEST


def constraints(job, row, col, value):
    """Least setup and hold of writing value, in ns: the setup with the new data leaving
    HOLD_LATEST after WWL falls, then the hold with the new data arriving at that setup, each
    rounded up onto STATED_STEP_NS."""
    # the sweep starts no earlier than a window of one edge before the data leaves
    span = (max(SETUP_SPAN[0], job.timing.edge_ns - HOLD_LATEST), SETUP_SPAN[1])
    setup = stated(search(job, row, col, value, "setup", span, lambda x: (x, HOLD_LATEST)))
    hold = stated(search(job, row, col, value, "hold", hold_span(job, setup), lambda x: (setup, x), floor=True))
    return {"setup": setup, "hold": hold}


def stated(found):
    """A constraint in ns rounded up onto STATED_STEP_NS, the way that only lengthens it."""
    return on_grid(found, STATED_STEP_NS)


def capacitance(job):
    """Charge over swing of one pin of each bus and of PRE_N, in pF.

    One transient moves each pin in turn from its quiet level with the design's edge, with
    every cell storing 1 and the bitlines agreeing, so that no cell is written or read. The
    bitline pair moves together, as a write drives it."""
    supply, edge = job.supply, job.timing.edge_ns
    values = {(r, c): 1 for r in range(job.rows) for c in range(job.cols)}
    # RWL is moved on a row that stores 0, whose read stack is on under it and which takes more
    # charge (4.06 against 3.02 fF on sky130A at tt_27)
    values[(1, 0)] = 0
    ic = stored(job, values) + " " + " ".join(f"v({node(f'RBL[{c}]')})={supply:.6g}" for c in range(job.cols))
    levels = job.levels()
    waves = {port: constant(level) for port, level in levels.items()}
    # RWL comes last, since the read it starts discharges RBL
    plan = (("WWL", ["WWL[0]"]), ("WBL", ["WBL[0]", "WBLB[0]"]), ("PRE_N", ["PRE_N"]), ("RWL", ["RWL[1]"]))
    windows = {}
    at = 1.0
    for label, ports in plan:
        for port in ports:
            level = levels[port]
            target = supply - level
            waves[port] = pwl([(0, level), (at, level), (at + edge, target), (at + edge + 2.0, target),
                               (at + 2 * edge + 2.0, level)])
            windows[port] = (at - 0.1, at + edge + 1.9)
        at += 2 * edge + 3.0
    names = [port for _, ports in plan for port in ports]
    runs = [transient("charge.txt", [f"i(v{node(p)})" for p in names], edge / 20, at, CHARGE_STEP_NS)]
    folder = job.deck("capacitance", "pin capacitance", waves, runs, ic)
    t, trace = sim.table(folder / "charge.txt", names)
    caps = {}
    for port in names:
        begin, end = windows[port]
        q = measure.charge(t, trace[port], begin * 1e-9, end * 1e-9)
        caps[port.split("[")[0]] = abs(q) / supply * 1e12
    return caps


def leakage(job):
    """Power drawn from the supply and the inputs held high, in nW, for each PRE_N level.

    Each value is the mean over the stored patterns LEAKAGE_PATTERNS, with the quiet inputs,
    from the operating point that the stored pattern starts."""
    supply = job.supply
    levels = job.levels()
    waves = {port: constant(level) for port, level in levels.items()}
    found = {"PRE_N": [], "!PRE_N": []}
    for name in LEAKAGE_PATTERNS:
        nodeset = stored(job, pattern(job, name)) + " " + " ".join(
            f"v({node(f'RBL[{c}]')})={supply:.6g}" for c in range(job.cols))
        runs = []
        for label, pre_n in (("PRE_N", supply), ("!PRE_N", 0.0)):
            high = [p for p, level in levels.items() if level > 0 and p != "PRE_N"] + (["PRE_N"] if pre_n else [])
            sources = ["vvdd"] + [f"v{node(p)}" for p in high]
            runs.append({"alter": [f"alter @vpre_n[pwl] = [ 0 {pre_n:.6g} ]"], "until": "", "analysis": "op",
                         "output": "print " + " + ".join(f"i({s})" for s in sources)})
        folder = job.deck(f"leakage_{name}", f"leakage, {name}", waves, runs, nodeset=nodeset)
        log = (folder / f"leakage_{name}.log").read_text(errors="replace")
        currents = [float(x) for x in re.findall(r"^\s*i\(vvdd\)[^=\n]*=\s*(\S+)", log, re.MULTILINE)]
        if len(currents) != 2:
            raise MeasureError(f"leakage, {name}: {len(currents)} supply currents printed, expected 2")
        for label, current in zip(("PRE_N", "!PRE_N"), currents):
            power = -supply * current * 1e9
            if not power > 0:
                raise MeasureError(f"leakage, {name}, {label}: {power:g} nW is not a positive power")
            found[label].append(power)
    return {label: float(np.mean(powers)) for label, powers in found.items()}


def edge_of(kind, value):
    """The WBL edge that a setup or hold of writing value constrains."""
    brings = "rise" if value else "fall"
    return brings if kind == "setup" else ("fall" if value else "rise")


def area_um2(gds):
    import klayout.db as db
    path = Path(gds)
    if not path.is_file():
        raise InputError(f"layout {path} is missing, so the cell's area cannot be read")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    return box.width() * box.height()


def slowest(tables):
    """Tables of several arcs merged point by point into the greatest value."""
    first = tables[0]
    return Table(first.slews, first.loads, np.max([t.values for t in tables], axis=0))


def ends(job):
    """Cells of the first live column in its first and last row, where the read paths differ most."""
    return sorted({(0, 0), (job.rows - 1, 0)})


def column_tasks(job):
    """The figures that a column's netlist gives for every cell of its row count: the read arcs of
    both ends of the column, the precharge arc and the setup and hold of writing each value."""
    tasks = {}
    for row, col in ends(job):
        tasks[f"read_r{row}_c{col}"] = (read_arc, (job, row, col))
    for value in (0, 1):
        tasks[f"write{value}"] = (constraints, (job, *WRITTEN, value))
    tasks["precharge"] = (precharge_arc, (job, 0))
    return tasks


def pin_tasks(job):
    """The figures that only the whole cell gives: pin capacitances and leakage."""
    return {"capacitance": (capacitance, (job,)), "leakage": (leakage, (job,))}


def encode(value):
    """A task's result as plain data: a pair of tables, a number or a mapping of numbers."""
    if isinstance(value, tuple):
        return {"tables": [{"slews": list(t.slews), "loads": list(t.loads), "values": t.values.tolist()}
                           for t in value]}
    return value


def decode(data):
    if isinstance(data, dict) and "tables" in data:
        return tuple(Table(tuple(t["slews"]), tuple(t["loads"]), t["values"]) for t in data["tables"])
    return data


def timed(function, args):
    """Run one task and return its result with the seconds it took."""
    began = time.time()
    value = function(*args)
    return value, time.time() - began


def assemble(job, column, pins):
    """The Cell of job's cell from the results of its column's tasks and of its own pin tasks.

    Both map a task's name to its result, as column_tasks and pin_tasks name them."""
    read = [value for key, value in column.items() if key.startswith("read_")]
    if not read:
        raise InputError(f"{job.cell}: no read arc among the column's results")
    delay, slew = slowest([d for d, _ in read]), slowest([s for _, s in read])
    setup, hold = {}, {}
    for kind, found in (("setup", setup), ("hold", hold)):
        for value in (0, 1):
            # a setup is taken on the edge that brings the value, a hold on the one that takes it away
            edge = edge_of(kind, value)
            found[("WBL", edge)] = column[f"write{value}"][kind]
            found[("WBLB", "fall" if edge == "rise" else "rise")] = column[f"write{value}"][kind]
    timing = job.timing
    rules = {"write_pulse_ns": timing.write_pulse_ns, "write_to_read_ns": timing.write_to_read_ns,
             "precharge_min_ns": timing.precharge_min_ns, "read_end_max_ns": timing.read_end_max_ns,
             "rwl_wait_max_ns": timing.rwl_wait_max_ns(job.access_ns), "read_sample_ns": job.access_ns}
    gds = ROOT / "build" / job.kit.name / "gds" / f"{job.cell}.gds"
    return Cell(name=job.cell, rows=job.rows, cols=job.cols, area=area_um2(gds), corner=job.corner,
                read={r: (delay, slew) for r in range(job.rows)}, precharge=column["precharge"],
                setup=setup, hold=hold,
                pulse={"WWL": timing.write_pulse_ns, "RWL": job.access_ns, "PRE_N": timing.precharge_min_ns},
                capacitance=dict(pins["capacitance"]), leakage=dict(pins["leakage"]), rules=rules)
