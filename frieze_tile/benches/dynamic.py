"""Benches in time: the write settle of the tile and the precharge of the column.

Both drive the cell through its ports only, with the edges and pulses of the design's timing
rules, and take their times where the inputs cross half the supply."""

import re

import numpy as np

from frieze_tile import netlist, sim
from frieze_tile.measure import MeasureError, charge_time, entry_time, settle_time, worst

# a storage node has settled within this share of the supply from its rail
SETTLED = 0.1
# RBL counts as precharged this close to the supply, and as read once below READ_LEVEL
PRECHARGED_V = 0.010
READ_LEVEL = 0.05
# each write is watched for this many times the write-to-read time, each precharge for this
# many times the least PRE_N low time, so that a time past the rule is still printed
WATCH = 5
COLUMN = "sram8t_col16"
COLUMN_ROWS = 16
STEPS_PER_EDGE = 20
# Longest time step of the precharge bench. Without it ngspice steps at the print step through the
# whole write-to-read wait, and at 0.05 ns the precharge time at sky130A sf_m40 came within 0.2%
# of the time found at the print step, in a sixth of the run time.
PRECHARGE_MAX_STEP_NS = 0.05


def pwl(*points):
    return " ".join(f"{t * 1e-9:.6g} {v:.6g}" for t, v in points)


class Wave:
    """Piecewise-linear input in ns that ramps between levels with the design's edge."""

    def __init__(self, level, edge):
        self.points = [(0.0, level)]
        self.edge = edge

    def to(self, start, level):
        """Start a ramp to level at start (ns); it crosses half way at start + edge / 2."""
        last_t, last_v = self.points[-1]
        if start < last_t:
            raise ValueError(f"wave: ramp at {start} ns before the last point at {last_t} ns")
        if level != last_v:
            self.points += [(start, last_v), (start + self.edge, level)]
        return start + self.edge / 2

    def text(self):
        return pwl(*self.points)


class Figures(dict):
    """Figures of a bench run, with notes on what failed, which the command prints apart."""

    def __init__(self, *args, notes=(), **kwargs):
        super().__init__(*args, **kwargs)
        self.notes = list(notes)


def timing_of(run):
    if run.timing is None:
        raise MeasureError("the bench needs the design's timing rules")
    return run.timing


def column_ports(mapping):
    """Deck nodes for the column's ports in the schematic's order, from a name -> node mapping."""
    nodes = []
    for port in netlist.array_ports(COLUMN_ROWS, 1):
        base = re.sub(r"\[(\d+)\]$", "", port)
        nodes.append(mapping.get(port, mapping.get(base, port.lower())))
    return " ".join(nodes)


def settle_stimulus(supply, timing):
    """WWL and bitline waves that write 1 and then 0 into a tile, with the windows of both writes.

    Returns the waves by name, the stop time and, for each write, (name, WWL rise, WWL fall at
    half the supply, end of its window, rising node, falling node), all in ns."""
    edge, pulse = timing.edge_ns, timing.write_pulse_ns
    watch = WATCH * timing.write_to_read_ns
    wwl, wbl, wblb = Wave(0.0, edge), Wave(supply, edge), Wave(supply, edge)

    # write 1: WBLB falls, WWL pulses
    setup = 1.0
    wblb.to(setup, 0.0)
    rise1 = setup + 2 * edge
    wwl.to(rise1, supply)
    fall1 = wwl.to(rise1 + pulse, 0.0)
    # write 0: bitlines swap once the first write has been watched
    swap = fall1 + watch
    wblb.to(swap, supply)
    wbl.to(swap, 0.0)
    rise2 = swap + 2 * edge
    wwl.to(rise2, supply)
    fall2 = wwl.to(rise2 + pulse, 0.0)
    stop = fall2 + watch
    waves = {"wwl": wwl.text(), "wbl": wbl.text(), "wblb": wblb.text()}
    writes = (("write1", rise1, fall1, swap, "q", "qb"), ("write0", rise2, fall2, stop, "qb", "q"))
    return waves, stop, writes


def write_settle(run):
    """Write 1 and then 0 into the tile; settle times after each WWL pulse, in ns."""
    timing = timing_of(run)
    supply = run.supply
    waves, stop, writes = settle_stimulus(supply, timing)
    folder, _ = run.deck("settle.sp.j2", "settle", tstep=f"{timing.edge_ns / STEPS_PER_EDGE * 1e-9:.6g}",
                         stop=f"{stop * 1e-9:.6g}", **waves)
    time, trace = sim.table(folder / "settle.txt", ["wwl", "q", "qb"])
    time = time * 1e9

    figures, times = {}, {}
    for name, begin, fall, end, rising, falling in writes:
        window = (time >= begin) & (time <= end)
        t, up, down = time[window], trace[rising][window], trace[falling][window]
        settled = settle_time(t, up, down, fall, supply, SETTLED)
        if settled is None:
            raise MeasureError(f"{name}: {rising.upper()} and {falling.upper()} were not within "
                               f"{SETTLED:.0%} of their rails {WATCH * timing.write_to_read_ns:g} ns after WWL fell")
        times[name] = settled
        figures[f"time_{name}_ns"] = settled
    slower, time_ns = worst(times, "max")
    return {"time_ns": time_ns, "slower_write": int(slower[-1]), **figures}


def settle_by_meas(run):
    """The settle bench's stimulus again, measured by ngspice's own meas statements.

    A second method for the settle bench: it also measures each WWL pulse at half the supply.
    Returns {write: (pulse width, settle time)} in ns."""
    timing = timing_of(run)
    supply = run.supply
    waves, stop, writes = settle_stimulus(supply, timing)
    measures = []
    for k, (name, _, _, _, rising, falling) in enumerate(writes, start=1):
        measures += [f"meas tran {name}_rise when v(wwl)={supply / 2:.6g} rise={k}",
                     f"meas tran {name}_fall when v(wwl)={supply / 2:.6g} fall={k}",
                     f"meas tran {name}_up when v({rising})={(1 - SETTLED) * supply:.6g} rise=last",
                     f"meas tran {name}_down when v({falling})={SETTLED * supply:.6g} fall=last"]
    _, log = run.deck("settle_meas.sp.j2", "settle_meas", tstep=f"{timing.edge_ns / STEPS_PER_EDGE * 1e-9:.6g}",
                      stop=f"{stop * 1e-9:.6g}", measures="\n".join(measures), **waves)
    names = [f"{name}_{part}" for name, *_ in writes for part in ("rise", "fall", "up", "down")]
    found = sim.values(log, names)
    result = {}
    for name, *_ in writes:
        fall = found[f"{name}_fall"]
        settled = max(found[f"{name}_up"], found[f"{name}_down"], fall) - fall
        result[name] = (1e9 * (fall - found[f"{name}_rise"]), 1e9 * settled)
    return result


def precharge(run):
    """RBL from 0 V to within PRECHARGED_V of the supply after PRE_N falls, in ns.

    Every row is first written with Q = 0, so that each read stack is on below its wordline
    gate and leaks most against the precharge."""
    timing = timing_of(run)
    supply, edge = run.supply, timing.edge_ns
    watch = WATCH * timing.precharge_min_ns
    wwl, wbl, wblb = Wave(0.0, edge), Wave(supply, edge), Wave(supply, edge)
    pre_n, hold = Wave(supply, edge), Wave(supply, edge)

    setup = 1.0
    wbl.to(setup, 0.0)
    rise = setup + 2 * edge
    wwl.to(rise, supply)
    fall = wwl.to(rise + timing.write_pulse_ns, 0.0)
    release = fall + timing.write_to_read_ns
    hold.points += [(release, supply), (release + 1e-3, 0.0)]
    start = pre_n.to(release, 0.0)
    stop = start + watch

    ports = column_ports({"WWL": "wwl", "RWL": "rwl", "WBL[0]": "wbl", "WBLB[0]": "wblb", "RBL[0]": "rbl",
                          "PRE_N": "pre_n", "VDD": "vdd", "VSS": "vss"})
    folder, _ = run.deck("precharge.sp.j2", "precharge", ports=ports,
                         tstep=f"{edge / STEPS_PER_EDGE * 1e-9:.6g}", stop=f"{stop * 1e-9:.6g}",
                         tmax=f"{PRECHARGE_MAX_STEP_NS * 1e-9:.6g}",
                         wwl=wwl.text(), wbl=wbl.text(), wblb=wblb.text(), pre_n=pre_n.text(), hold=hold.text())
    time, trace = sim.table(folder / "precharge.txt", ["pre_n", "rbl"])
    time = time * 1e9
    window = time >= release
    t, rbl = time[window], trace["rbl"][window]
    if rbl[0] > PRECHARGED_V:
        raise MeasureError(f"RBL was at {rbl[0]:.3f} V, not 0 V, when the precharge began")
    reached = entry_time(t, rbl, supply - PRECHARGED_V, above=True)
    if reached is None:
        raise MeasureError(f"RBL was not within {1000 * PRECHARGED_V:g} mV of the supply {watch:g} ns "
                           f"after PRE_N fell (it ended at {rbl[-1]:.4f} V)")
    return {"time_ns": reached - start}


def charge_curves(run, name, circuit, node, low, high, nodeset="", points=21, frequency=1e6, options=""):
    """DC current into the source on node and the node's capacitance, each against the node voltage.

    Returns ((v, i), (v, c)), with i positive where the circuit drives current into the
    source, that is where it would charge the node."""
    # 100 steps and 21 capacitance points gave the read time of the sky130A column at fs_m40
    # within 0.02% of 400 steps and 41 points at three seeds (run charge-steps-1), in a fifth
    # of the run time
    step = (high - low) / 100
    biases = np.linspace(low, high, points)
    folder, log = run.deck("charge.sp.j2", name, title=name, circuit=circuit, node=node, nodeset=nodeset,
                           low=f"{low:.6g}", high=f"{high:.6g}", step=f"{step:.6g}",
                           biases=" ".join(f"{b:.6g}" for b in biases), frequency=f"{frequency:g}", options=options)
    volts, current = sim.table(folder / "current.txt", ["i"])
    found = re.findall(r"^cap\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if len(found) != points:
        raise MeasureError(f"{name}: {len(found)} capacitance points printed, expected {points}")
    try:
        caps = np.array([(float(v), float(c)) for v, c in found])
    except ValueError:
        raise MeasureError(f"{name}: a capacitance point is not a number") from None
    return (volts, current["i"]), (caps[:, 0], caps[:, 1])


def cell_nodeset(values, supply):
    """A .nodeset for the live cells of the column, from {row: stored Q}."""
    parts = []
    for row, q in sorted(values.items()):
        parts.append(f"v(xdut.q_r{row}_c1)={q * supply:.6g} v(xdut.qb_r{row}_c1)={(1 - q) * supply:.6g}")
    return " ".join(parts)


def read_charge_time(run, row=0, neighbours=1):
    """Read of a stored 0 on row as the integral of C dV / I from the supply to the read criterion.

    I is the DC current into RBL with RWL of row at the supply, C the small-signal capacitance
    of RBL with the same bias, both on the column's own netlist. The other rows hold
    neighbours (1 leaks least, so the read is slowest)."""
    supply = run.supply
    nodes = {"RWL": "0", "WWL": "0", f"RWL[{row}]": "vdd", "WBL[0]": "vdd", "WBLB[0]": "vdd",
             "RBL[0]": "rbl", "PRE_N": "vdd", "VDD": "vdd", "VSS": "vss"}
    circuit = (f"xdut {column_ports(nodes)} {COLUMN}\nvdd vdd 0 {{supply}}\nvss vss 0 0")
    states = {r: (0 if r == row else neighbours) for r in range(COLUMN_ROWS)}
    (v_i, current), (v_c, cap) = charge_curves(run, f"read_charge_r{row}", circuit, "rbl", 0.0, supply,
                                               nodeset=cell_nodeset(states, supply))
    seconds = charge_time(v_c, cap, v_i, -current, supply, READ_LEVEL)
    return {"time_ns": 1e9 * seconds, "cap_ff": 1e15 * float(np.interp(supply, v_c, cap)),
            "current_ua": 1e6 * float(-np.interp(supply, v_i, current))}


def precharge_charge_time(run):
    """Precharge as the integral of C dV / I from 0 V to within PRECHARGED_V of the supply,
    with PRE_N held low and every row storing Q = 0, as in the precharge bench."""
    supply = run.supply
    nodes = {"RWL": "0", "WWL": "0", "WBL[0]": "vdd", "WBLB[0]": "vdd", "RBL[0]": "rbl", "PRE_N": "0",
             "VDD": "vdd", "VSS": "vss"}
    circuit = f"xdut {column_ports(nodes)} {COLUMN}\nvdd vdd 0 {{supply}}\nvss vss 0 0"
    states = {r: 0 for r in range(COLUMN_ROWS)}
    (v_i, current), (v_c, cap) = charge_curves(run, "precharge_charge", circuit, "rbl", 0.0, supply,
                                               nodeset=cell_nodeset(states, supply))
    seconds = charge_time(v_c, cap, v_i, current, 0.0, supply - PRECHARGED_V)
    return {"time_ns": 1e9 * seconds}

