"""Cell benches on the extracted sram8t_tile or sram8t_vcg_tile (hold, write, read, drv and settle), sram8t_col16
(precharge and access), sram8t_array_16x16 (pattern), sram8t_vcg_array_16x16 (vcg_access and vcg_precharge),
sram8t_dff (dff) and the row decoders (rowdec).

Each bench renders its Jinja2 decks into the run folder that signoff gives, runs them in
batch ngspice, and prints its figures as 'name = value'."""

from dataclasses import dataclass
from pathlib import Path

from frieze_tile import netlist, sim
from frieze_tile.cell import CELL_PORTS, VCG_CELL_PORTS
from frieze_tile.benches import access, dff, dynamic, pattern, rowdec, vcg_access, vcg_precharge
from frieze_tile.measure import MeasureError, bisect, first_crossing, snm_lobes, value_at, worst

# a storage node is forced through a shorted resistor and left free through an open one
SHORT = "1e-3"
OPEN = "1e15"
SWEEP_STEPS = 1000
OVERSWEEP = 0.1
# WWL ramps to twice the supply, so that a cell that needs a boosted wordline still prints a margin.
# Near the trip point the latch flips slowly, so the crossing lags the ramp: on the sky130A
# schematic at fs, -40 C it lagged a DC sweep by 35 mV with a 1 us ramp and by 1 mV with 64 us.
WRITE_TOP = 2.0
WRITE_RAMP = 64e-6
WRITE_STEP = WRITE_RAMP / 2000
EDGE = 1e-9
START = 2e-9
DRV_LOW = 0.02
DRV_RESOLUTION = 0.005
DRV_STEPS = 8
# cells sharing one read bitline with the accessed cell
NEIGHBOURS = 15
# a node holds its value when it lies within this fraction of the supply of its rail
HELD = 0.1
# the VCG tile's foot drives RGND, which the bench leaves to it
TILE_PORTS = {"sram8t_tile": CELL_PORTS, "sram8t_vcg_tile": VCG_CELL_PORTS}
# unaccessed cells on one RBL of the VCG array and of the 32-row macro
NEIGHBOURS_32 = 31


@dataclass(frozen=True)
class Run:
    kit: object
    header: str
    netlist: str
    folder: Path
    corner: str
    supply: float
    timing: object = None
    cell: str = "sram8t_tile"

    def deck(self, template, name, supply=None, **values):
        supply = self.supply if supply is None else supply
        text = sim.render(template, header=self.header, netlist=self.netlist, corner=self.corner,
                          supply=f"{supply:.6g}", cell=self.cell,
                          dut=" ".join(port.lower() for port in TILE_PORTS.get(self.cell, ())), **values)
        folder = self.folder / name
        log = sim.run(text, folder, self.kit, name)
        return folder, log


def butterfly(run, supply=None, wordline=False):
    """Lobes of the butterfly, in volts: (Q low, Q high).

    With wordline set, WWL is high with both write bitlines at the supply, which is the read
    disturb of a cell whose column holds both bitlines high during a write of its row."""
    supply = run.supply if supply is None else supply
    name = f"{'disturb' if wordline else 'hold'}_snm_{supply:.4f}"
    folder, _ = run.deck("hold_snm.sp.j2", name, supply=supply, wwl=f"{supply:.6g}" if wordline else "0",
                         low=f"{-OVERSWEEP * supply:.6g}", high=f"{(1 + OVERSWEEP) * supply:.6g}",
                         step=f"{supply / SWEEP_STEPS:.6g}", short=SHORT, open=OPEN)
    _, forced_q = sim.table(folder / "q_forced.txt", ["q", "qb"])
    _, forced_qb = sim.table(folder / "qb_forced.txt", ["qb", "q"])
    return snm_lobes(forced_q["q"], forced_q["qb"], forced_qb["qb"], forced_qb["q"])


def start_nodes(q, supply):
    """Node voltages that start the operating point in the stored value q."""
    return {"vq": f"{q * supply:.6g}", "vqb": f"{(1 - q) * supply:.6g}"}


def check_held(name, q, vq, vqb, supply):
    """The cell must still hold the value it was set to after the operating point."""
    high, low = (vq, vqb) if q else (vqb, vq)
    if high < (1 - HELD) * supply or low > HELD * supply:
        raise MeasureError(f"{name}: the cell lost its value (Q = {vq:.3f} V, QB = {vqb:.3f} V)")


def hold(run):
    low_lobe, high_lobe = butterfly(run)
    figures = {"snm_mv": 1000 * min(low_lobe, high_lobe), "snm_q_low_mv": 1000 * low_lobe,
               "snm_q_high_mv": 1000 * high_lobe}

    currents = {}
    for q in (1, 0):
        name = f"hold_leak_q{q}"
        _, log = run.deck("hold_leak.sp.j2", name, q=q, **start_nodes(q, run.supply))
        found = sim.values(log, ["ivdd", "iwbl", "iwblb", "irbl", "vq", "vqb"])
        check_held(name, q, found["vq"], found["vqb"], run.supply)
        currents[f"q{q}"] = found
    totals = {key: sum(c[k] for k in ("ivdd", "iwbl", "iwblb", "irbl")) for key, c in currents.items()}
    state, total = worst(totals, "max")
    figures["leakage_nw"] = run.supply * total * 1e9
    figures["leakage_q"] = int(state[1])
    for k in ("ivdd", "iwbl", "iwblb", "irbl"):
        figures[f"{k}_na"] = currents[state][k] * 1e9
    return figures


def write_margins(run):
    """Combined wordline margins in volts, writing 0 and writing 1."""
    supply = run.supply
    top = WRITE_TOP * supply
    second = START + WRITE_RAMP + 4 * EDGE
    stop = second + WRITE_RAMP
    swap = START + WRITE_RAMP + 2 * EDGE

    def pwl(*points):
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    folder, _ = run.deck(
        "write.sp.j2", "write", tstep=f"{WRITE_STEP:g}", stop=f"{stop:g}",
        wwl=pwl((0, 0), (START, 0), (START + WRITE_RAMP, top), (START + WRITE_RAMP + EDGE, 0),
                (second, 0), (stop, top)),
        wbl=pwl((0, 0), (swap, 0), (swap + EDGE, supply)),
        wblb=pwl((0, supply), (swap, supply), (swap + EDGE, 0)))
    time, trace = sim.table(folder / "write.txt", ["wwl", "q", "qb"])

    margins = {}
    for name, begin, end, starts_high in (("write0", 0.0, second, True), ("write1", second, stop, False)):
        window = (time >= begin) & (time <= end)
        t, q, qb, wwl = time[window], trace["q"][window], trace["qb"][window], trace["wwl"][window]
        if (q[0] > qb[0]) != starts_high:
            raise MeasureError(f"{name}: the cell did not hold the opposite value before the write")
        crossing = first_crossing(t, q, qb)
        if crossing is None:
            raise MeasureError(f"{name}: Q and QB never crossed up to WWL = {top:.3f} V")
        margins[name] = supply - value_at(t, wwl, crossing)
    return margins


def write_margins_dc(run):
    """Combined wordline margins in volts from DC sweeps of WWL, one cell per deck.

    The second method for the write bench: the sweep starts from the stored value that the
    write must overturn, and Q and QB cross where the latch flips."""
    supply = run.supply
    margins = {}
    for value in (0, 1):
        name = f"write_dc_{value}"
        folder, _ = run.deck("write_dc.sp.j2", name, value=value, top=f"{WRITE_TOP * supply:.6g}",
                             step=f"{supply / SWEEP_STEPS:.6g}", vwbl=f"{value * supply:.6g}",
                             vwblb=f"{(1 - value) * supply:.6g}", **start_nodes(1 - value, supply))
        wwl, trace = sim.table(folder / "write_dc.txt", ["q", "qb"])
        crossing = first_crossing(wwl, trace["q"], trace["qb"])
        if crossing is None:
            raise MeasureError(f"{name}: Q and QB never crossed up to WWL = {wwl[-1]:.3f} V")
        margins[f"write{value}"] = supply - crossing
    return margins


def write(run):
    margins = write_margins(run)
    _, margin = worst(margins, "min")
    return {"margin_mv": 1000 * margin, "margin_write0_mv": 1000 * margins["write0"],
            "margin_write1_mv": 1000 * margins["write1"]}


def read(run):
    currents = {}
    for rwl, q in ((1, 0), (0, 0), (0, 1)):
        name = f"read_rwl{rwl}_q{q}"
        _, log = run.deck("read.sp.j2", name, rwl=rwl, q=q, vrwl=f"{rwl * run.supply:.6g}",
                          **start_nodes(q, run.supply))
        found = sim.values(log, ["irbl", "vq", "vqb"])
        check_held(name, q, found["vq"], found["vqb"], run.supply)
        currents[name] = found["irbl"]
    on = currents["read_rwl1_q0"]
    if not on > 0:
        raise MeasureError(f"read current {on:g} A: the read stack does not discharge RBL")
    _, off = worst({"q0": currents["read_rwl0_q0"], "q1": currents["read_rwl0_q1"]}, "max")
    if not off > 0:
        raise MeasureError(f"off current {off:g} A: RBL must leak into the cell, not out of it")
    return {"current_ratio": on / (NEIGHBOURS * off), "ion_ua": on * 1e6, "ioff_pa": off * 1e12}


def vcg_read(run):
    """Read current ratios of the VCG tile over 15 and 31 unaccessed cells.

    An unaccessed cell has RGND at VDD, held there by the tile's foot, so its read stack leaks
    into RBL or out of it depending on RBL's level. Its leakage is the largest magnitude over a
    sweep of RBL from 0 to VDD, taken at both stored values."""
    name = "read_rwl1_q0"
    _, log = run.deck("read.sp.j2", name, rwl=1, q=0, vrwl=f"{run.supply:.6g}", **start_nodes(0, run.supply))
    found = sim.values(log, ["irbl", "vq", "vqb"])
    check_held(name, 0, found["vq"], found["vqb"], run.supply)
    on = found["irbl"]
    if not on > 0:
        raise MeasureError(f"read current {on:g} A: the read stack does not discharge RBL")

    leakage, details = {}, {}
    for q in (0, 1):
        name = f"read_leak_q{q}"
        folder, _ = run.deck("read_leak.sp.j2", name, q=q, step=f"{run.supply / SWEEP_STEPS:.6g}",
                             **start_nodes(q, run.supply))
        rbl, trace = sim.table(folder / "read_leak.txt", ["irbl", "q", "qb"])
        for at in (0, -1):
            check_held(f"{name} at RBL = {rbl[at]:.3f} V", q, trace["q"][at], trace["qb"][at], run.supply)
        largest = max(range(len(rbl)), key=lambda i: abs(trace["irbl"][i]))
        leakage[f"q{q}"] = float(abs(trace["irbl"][largest]))
        details[f"q{q}"] = (float(rbl[largest]), float(trace["irbl"][largest]))
    state, off = worst(leakage, "max")
    at, signed = details[state]
    if not off > 0:
        raise MeasureError("the unaccessed cell leaks nothing at any RBL level, which no transistor does")
    return {"current_ratio": on / (NEIGHBOURS * off), "current_ratio_32": on / (NEIGHBOURS_32 * off),
            "ion_ua": on * 1e6, "ioff_pa": off * 1e12, "ioff_signed_pa": signed * 1e12,
            "ioff_rbl_v": at, "ioff_q": int(state[1])}


def drv(run):
    def holds(supply):
        return min(butterfly(run, supply)) > 0
    return {"drv_v": bisect(holds, DRV_LOW, run.supply, DRV_RESOLUTION, DRV_STEPS)}


BENCHES = {"hold": hold, "write": write, "read": read, "vcg_read": vcg_read, "drv": drv, "settle": dynamic.write_settle,
           "precharge": dynamic.precharge, "access": access.access, "vcg_access": vcg_access.vcg_access,
           "vcg_precharge": vcg_precharge.precharge_array, "pattern": pattern.pattern, "dff": dff.dff,
           "rowdec": rowdec.rowdec}


def schematic(kit, sizes, process, temp, folder, supply=None):
    """A run of the benches on the schematic of sram8t_tile, for sizing and second methods.

    The header and netlist are written into folder, as signoff writes its own for a bench."""
    # the decks run in folders of their own below this one, so every path in them is absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sim.model_header(kit, process, temp))
    cells = folder / "cells.spice"
    cells.write_text(netlist.subckt(kit, sizes, "sram8t_tile"))
    return Run(kit=kit, header=str(header), netlist=str(cells), folder=folder,
               corner=f"{process}_{temp}", supply=kit.vmin if supply is None else supply)


NOISE_GATES = {"PUL": "GL", "PDL": "GL", "PUR": "GR", "PDR": "GR"}


def noise_snm(kit, sizes, process, temp, folder):
    """Hold SNM of the schematic by the noise-source method, in volts: (Q low, Q high).

    Each inverter of the latch gets a source in series with its input, equal in size and
    poled so that both push the cell towards the other value. The sources are stepped from 0
    until Q and QB cross, and the step at the crossing is the margin of that stored value."""
    run = schematic(kit, sizes, process, temp, folder)
    lines = [".subckt sram8t_noise_cell WWL RWL WBL WBLB RBL VDD VSS Q QB GL GR"]
    for dev, kind, role, d, g, s in netlist.BITCELL:
        lines.append(netlist.device(kit, sizes, dev, kind, role, d, NOISE_GATES.get(dev, g), s))
    lines.append(".ends sram8t_noise_cell")
    cells = Path(folder) / "noise_cell.spice"
    cells.write_text("\n".join(lines) + "\n")
    run = Run(kit=kit, header=run.header, netlist=str(cells), folder=run.folder, corner=run.corner,
              supply=run.supply)

    margins = []
    for q, sense in ((0, -1), (1, 1)):
        name = f"noise_snm_q{q}"
        folder_q, _ = run.deck("noise_snm.sp.j2", name, q=q, end=f"{sense * run.supply / 2:.6g}",
                               step=f"{sense * run.supply / SWEEP_STEPS:.6g}", **start_nodes(q, run.supply))
        vn, trace = sim.table(folder_q / "noise.txt", ["q", "qb"])
        crossing = first_crossing(sense * vn, trace["q"], trace["qb"])
        if crossing is None:
            raise MeasureError(f"{name}: the cell did not flip with sources of {run.supply / 2:.3f} V")
        margins.append(crossing)
    return tuple(margins)
