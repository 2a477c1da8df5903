"""The pattern bench: writes and reads of the corner words of the extracted 16x16 array."""

import numpy as np

from frieze_tile import netlist, sim
from frieze_tile.benches.access import access_limit_ns
from frieze_tile.benches.dynamic import READ_LEVEL, Figures, Wave, timing_of
from frieze_tile.measure import MeasureError

ARRAY = "sram8t_array_16x16"
ROWS = COLS = 16
WORDS = (0, ROWS - 1)
# read back after the sixteen cycles, so that a disturb of the rows not accessed is seen
INNER = 1
# the rows not accessed hold the value that leaks most into RBL: a stored 0 keeps the read
# stack's gate on
LEAKY = 0
# RWL rises this long after PRE_N is released, well inside the design's longest wait
READ_WAIT_NS = 1.0
PATTERNS = ("checker", "inverse", "zeros", "ones")
STEPS_PER_EDGE = 4
# longest time step, which ngspice takes only where nothing moves
MAX_STEP_NS = 0.1


def word(pattern, row):
    """Bits of a row for a pattern, by column."""
    if pattern == "checker":
        return [(row + c) % 2 for c in range(COLS)]
    if pattern == "inverse":
        return [(row + c + 1) % 2 for c in range(COLS)]
    if pattern == "zeros":
        return [0] * COLS
    if pattern == "ones":
        return [1] * COLS
    raise ValueError(f"no pattern {pattern!r}")


class Schedule:
    """Waves of every port of the array, built write by write and read by read."""

    def __init__(self, supply, timing, access_ns):
        self.supply, self.timing, self.access_ns = supply, timing, access_ns
        edge = timing.edge_ns
        self.wwl = {r: Wave(0.0, edge) for r in range(ROWS)}
        self.rwl = {r: Wave(0.0, edge) for r in range(ROWS)}
        self.wbl = {c: Wave(supply, edge) for c in range(COLS)}
        self.wblb = {c: Wave(supply, edge) for c in range(COLS)}
        self.pre_n = Wave(supply, edge)
        self.now = 1.0
        self.written = {}
        self.reads = []

    def write(self, rows, bits):
        """Write bits into every row of rows at once; WWL falls at the returned time."""
        edge, pulse = self.timing.edge_ns, self.timing.write_pulse_ns
        for c, bit in enumerate(bits):
            self.wbl[c].to(self.now, self.supply * bit)
            self.wblb[c].to(self.now, self.supply * (1 - bit))
        rise = self.now + 2 * edge
        for r in rows:
            self.wwl[r].to(rise, self.supply)
            fall = self.wwl[r].to(rise + pulse, 0.0)
            self.written[r] = fall
        self.now = rise + pulse + 2 * edge
        return fall

    def read(self, row, expected, label):
        """Precharge, then read row no sooner than the write-to-read time after its last write."""
        timing, edge = self.timing, self.timing.edge_ns
        rwl_start = max(self.now + timing.precharge_min_ns + READ_WAIT_NS + edge,
                        self.written.get(row, 0.0) + timing.write_to_read_ns - edge / 2)
        release = rwl_start - READ_WAIT_NS
        self.pre_n.to(release - timing.precharge_min_ns, 0.0)
        self.pre_n.to(release, self.supply)
        crossing = self.rwl[row].to(rwl_start, self.supply)
        sample = crossing + self.access_ns
        self.rwl[row].to(sample, 0.0)
        self.reads.append((label, row, sample, expected))
        self.now = sample + 2 * edge

    def points(self):
        """Points of every input wave in ns and volts, by the array's port name."""
        found = {}
        for name, group in (("WWL", self.wwl), ("RWL", self.rwl), ("WBL", self.wbl), ("WBLB", self.wblb)):
            for index, wave in group.items():
                found[f"{name}[{index}]"] = list(wave.points)
        found["PRE_N"] = list(self.pre_n.points)
        return found

    def texts(self):
        waves = {}
        for name, group in (("wwl", self.wwl), ("rwl", self.rwl), ("wbl", self.wbl), ("wblb", self.wblb)):
            for index, wave in group.items():
                waves[f"{name}{index}"] = wave.text()
        waves["pre_n"] = self.pre_n.text()
        return waves


def sequence(supply, timing, access_ns):
    """The whole test: the other rows written with the leaky value, then for each pattern a
    write of row 0 and row 15 and a read of both, then the inner row read back."""
    schedule = Schedule(supply, timing, access_ns)
    others = [r for r in range(ROWS) if r not in WORDS]
    schedule.write(others, [LEAKY] * COLS)
    for pattern in PATTERNS:
        for row in WORDS:
            schedule.write([row], word(pattern, row))
        for row in WORDS:
            schedule.read(row, word(pattern, row), f"{pattern}_row{row}")
    schedule.read(INNER, [LEAKY] * COLS, f"inner_row{INNER}")
    return schedule


def decide(level, supply):
    """A bit read from RBL at the sample: 0 below the read criterion, 1 above half the supply,
    None between."""
    if not np.isfinite(level):
        raise MeasureError(f"RBL sample {level!r} is not a number")
    if level < READ_LEVEL:
        return 0
    if level > supply / 2:
        return 1
    return None


def bits(time, rbl, reads, supply):
    """Every bit read, as (label, row, column, expected, got) with got None for an undecided
    level. A read whose sample lies outside the trace gives no bits."""
    found = []
    for label, row, sample, expected in reads:
        if not time[0] <= sample <= time[-1]:
            continue
        for c, bit in enumerate(expected):
            found.append((label, row, c, bit, decide(float(np.interp(sample, time, rbl[c])), supply)))
    return found


def score(time, rbl, reads, supply):
    """Errors and bits read, overall and by read, from the RBL traces of every column."""
    found = bits(time, rbl, reads, supply)
    figures = {"errors": 0, "bits_read": len(found)}
    notes = []
    for label, _, sample, _ in reads:
        figures[f"{label}_errors"] = 0
        if not time[0] <= sample <= time[-1]:
            notes.append(f"{label}: the sample at {sample:g} ns lies outside the trace, so its bits are not read")
    for label, _, c, bit, got in found:
        if got != bit:
            figures[f"{label}_errors"] += 1
            figures["errors"] += 1
            notes.append(f"{label} column {c}: expected {bit}, read {'an undecided level' if got is None else got}")
    return Figures(figures, notes=notes)


def waves_file(folder):
    """Time in ns and the RBL trace of every column from a pattern run's output."""
    time, trace = sim.table(folder / "pattern.txt", [f"rbl{c}" for c in range(COLS)])
    return time * 1e9, [trace[f"rbl{c}"] for c in range(COLS)]


def pattern(run):
    timing = timing_of(run)
    schedule = sequence(run.supply, timing, access_limit_ns(run.kit.name))
    waves = schedule.texts()
    nodes = {}
    for port in netlist.array_ports(ROWS, COLS):
        name, index = port.rstrip("]").split("[") if "[" in port else (port, None)
        nodes[port] = f"{name.lower()}{index}" if index is not None else port.lower()
    stop = max(sample for _, _, sample, _ in schedule.reads) + 2 * timing.edge_ns
    folder, _ = run.deck("pattern.sp.j2", "pattern", ports=" ".join(nodes[p] for p in netlist.array_ports(ROWS, COLS)),
                         waves=waves, columns=COLS, tstep=f"{timing.edge_ns / STEPS_PER_EDGE * 1e-9:.6g}",
                         tmax=f"{MAX_STEP_NS * 1e-9:.6g}",
                         stop=f"{stop * 1e-9:.6g}")
    time, rbl = waves_file(folder)
    return score(time, rbl, schedule.reads, run.supply)
