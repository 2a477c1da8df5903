"""SPICE schematics of the cells, written from the sizes and the topology alone."""

from pathlib import Path

from frieze_tile.array import RELEASE_ONE
from frieze_tile.cell import CELL_PORTS, DUMMY_PORTS, THROUGH_PORTS, VCG_CELL_PORTS
from frieze_tile.layout import write_atomic
from frieze_tile.primitives.foot import PORTS as FOOT_PORTS
from frieze_tile.primitives.precharge import PORTS as PRECHARGE_PORTS

# device: kind, size role, drain, gate, source
BITCELL = (
    ("PUL", "pfet", "pu", "Q", "QB", "VDD"),
    ("PDL", "nfet", "pd", "Q", "QB", "VSS"),
    ("PUR", "pfet", "pu", "QB", "Q", "VDD"),
    ("PDR", "nfet", "pd", "QB", "Q", "VSS"),
    ("AXL", "nfet", "ax", "WBL", "WWL", "Q"),
    ("AXR", "nfet", "ax", "WBLB", "WWL", "QB"),
    ("RDG", "nfet", "rdg", "RDN", "QB", "VSS"),
    ("RDA", "nfet", "rda", "RBL", "RWL", "RDN"),
)

# the VCG bitcell: the read stack's source on the row's virtual ground
VCG_BITCELL = tuple(("RDG", "nfet", "rdg", "RDN", "QB", "RGND") if entry[0] == "RDG" else entry
                    for entry in BITCELL)

# the dummy's wordlines and QB are tied to VSS inside it, so that it stores a 1; the VCG
# dummy ties its RGND there too
DUMMY_TIES = {"WWL": "VSS", "RWL": "VSS", "QB": "VSS", "RGND": "VSS"}


# the dummy at the end of a VCG row passes RWL and RGND to the foot and ties only WWL and QB
THROUGH_TIES = {"WWL": "VSS", "QB": "VSS"}


def tied(devices, ties=DUMMY_TIES):
    return tuple((dev, kind, role, *(ties.get(net, net) for net in (d, g, s)))
                 for dev, kind, role, d, g, s in devices)


def precharge_devices(sizes):
    """One precharge pfet for each finger of the pre size."""
    return tuple((f"PRE{i}", "pre", "pre", "RBL", "PRE_N", "VDD") for i in range(sizes["pre"].fingers))


def foot_devices(sizes):
    """FN and FP of the foot driver, one device for each finger."""
    return (tuple((f"FN{i}", "foot_n", "fn", "RGND", "RWL", "VSS") for i in range(sizes["fn"].fingers))
            + tuple((f"FP{i}", "foot_p", "fp", "RGND", "RWL", "VDD") for i in range(sizes["fp"].fingers)))


# cell: ports, and its devices or a function of the sizes that gives them
TOPOLOGY = {
    "sram8t_xhalf": (("G", "D", "VDD", "VSS"), (
        ("PU", "pfet", "pu", "D", "G", "VDD"),
        ("PD", "nfet", "pd", "D", "G", "VSS"),
    )),
    "sram8t_wpair": (("WWL", "WBL", "WBLB", "Q", "QB", "VDD", "VSS"), (
        ("AXL", "nfet", "ax", "WBL", "WWL", "Q"),
        ("AXR", "nfet", "ax", "WBLB", "WWL", "QB"),
    )),
    "sram8t_rstack": (("RWL", "RBL", "G", "VDD", "VSS"), (
        ("RDG", "nfet", "rdg", "RDN", "G", "VSS"),
        ("RDA", "nfet", "rda", "RBL", "RWL", "RDN"),
    )),
    "sram8t_tap": (("VDD", "VSS"), ()),
    "sram8t_cell": (CELL_PORTS, BITCELL),
    "sram8t_tile": (CELL_PORTS, BITCELL),
    "sram8t_dummy": (DUMMY_PORTS, tied(BITCELL)),
    "sram8t_precharge": (PRECHARGE_PORTS, precharge_devices),
    "sram8t_vcg_cell": (VCG_CELL_PORTS, VCG_BITCELL),
    "sram8t_vcg_dummy": (DUMMY_PORTS, tied(VCG_BITCELL)),
    "sram8t_vcg_dummy_through": (THROUGH_PORTS, tied(VCG_BITCELL, THROUGH_TIES)),
    "sram8t_vcg_precharge": (PRECHARGE_PORTS, precharge_devices),
    "sram8t_vcg_tap": (("VDD", "VSS"), ()),
    "sram8t_foot": (FOOT_PORTS, foot_devices),
    "sram8t_vcg_tile": (VCG_CELL_PORTS, lambda sizes: VCG_BITCELL + foot_devices(sizes)),
}

BODY = {"nfet": "VSS", "pfet": "VDD", "pre": "VDD", "foot_n": "VSS", "foot_p": "VDD"}


def um(nm):
    return f"{nm / 1000:g}"


def device(kit, sizes, dev, kind, role, d, g, s):
    prefix, unit = kit.spice["prefix"], kit.spice.get("unit", "")
    size = sizes[role]
    return f"{prefix}{dev} {d} {g} {s} {BODY[kind]} {kit.mos[kind].model} w={um(size.w)}{unit} l={um(size.l)}{unit}"


def subckt(kit, sizes, name):
    ports, devices = TOPOLOGY[name]
    if callable(devices):
        devices = devices(sizes)
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device(kit, sizes, *entry) for entry in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def bus(name, width):
    return [f"{name}[{i}]" for i in reversed(range(width))]


def array_ports(rows, cols, rgnd=False):
    """The ports of an array, with the virtual ground of every row after RWL where rgnd is set."""
    return (bus("WWL", rows) + bus("RWL", rows) + (bus("RGND", rows) if rgnd else []) + bus("WBL", cols)
            + bus("WBLB", cols) + bus("RBL", cols) + ["PRE_N", "VDD", "VSS"])


def array_subckt(kit, sizes, name, rows, cols, family=RELEASE_ONE):
    """An array of live cells inside a ring of dummies, with one precharge cell on every column.

    The dummy rows share the column bitlines; the dummy columns have bitlines of their own,
    precharged like the live ones. Storage nodes are internal nets.

    A family with foot drivers ends every live row with its foot, reached across the through
    dummy of the right dummy column, and makes each row's RGND a port."""
    feet = family.foot is not None
    cells = (family.live, family.dummy, family.precharge) + ((family.through, family.foot) if feet else ())
    lines = [subckt(kit, sizes, cell) for cell in cells]
    lines.append(f".subckt {name} {' '.join(array_ports(rows, cols, rgnd=feet))}")

    def column_nets(c):
        if c in (-1, cols):
            side = "L" if c < 0 else "R"
            return [f"D{side}_WBL", f"D{side}_WBLB", f"D{side}_RBL"]
        return [f"WBL[{c}]", f"WBLB[{c}]", f"RBL[{c}]"]

    for c in range(-1, cols + 1):
        wbl, wblb, rbl = column_nets(c)
        tag = f"C{c + 1}"
        lines.append(f"XPRE_{tag} PRE_N {rbl} VDD VSS {family.precharge}")
        for row in ("B", "T"):
            lines.append(f"XD{row}_{tag} {wbl} {wblb} {rbl} VDD VSS {family.dummy}")
        for r in range(rows):
            rgnd = f" RGND[{r}]" if feet else ""
            if feet and c == cols:
                lines.append(f"XD_R{r}_{tag} RWL[{r}] RGND[{r}] {wbl} {wblb} {rbl} VDD VSS {family.through}")
            elif c in (-1, cols):
                lines.append(f"XD_R{r}_{tag} {wbl} {wblb} {rbl} VDD VSS {family.dummy}")
            else:
                lines.append(f"XCELL_R{r}_{tag} WWL[{r}] RWL[{r}]{rgnd} {wbl} {wblb} {rbl} VDD VSS "
                             f"Q_R{r}_{tag} QB_R{r}_{tag} {family.live}")
    if feet:
        for r in range(rows):
            lines.append(f"XFOOT_R{r} RWL[{r}] RGND[{r}] VDD VSS {family.foot}")
    lines.append(f".ends {name}\n")
    return "\n".join(lines)


def write_array_schematic(kit, sizes, name, rows, cols, path, family=RELEASE_ONE):
    text = (f"* {name}, {kit.name}, written by frieze_tile.netlist from {Path(sizes.path).name}\n"
            + array_subckt(kit, sizes, name, rows, cols, family))
    write_atomic(path, lambda tmp: open(tmp, "w").write(text))


def write_schematic(kit, sizes, name, path):
    text = f"* {name}, {kit.name}, written by frieze_tile.netlist from {Path(sizes.path).name}\n" + subckt(kit, sizes, name)
    write_atomic(path, lambda tmp: open(tmp, "w").write(text))
