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


# Logic stages: the nets of the nfet and of the pfet diffusion regions, left to right, and the
# input on each gate between them. The layout draws every stage in this order, so A lies next to
# VSS in a NAND's nfet stack.
NAND2 = (("VSS", "X1", "Y"), ("VDD", "Y", "VDD"), ("A", "B"))
NAND3 = (("VSS", "X1", "X2", "Y"), ("VDD", "Y", "VDD", "Y"), ("A", "B", "C"))
LOGIC_PORTS = {"inv": ("A", "Y", "VDD", "VSS"), "nand2": ("A", "B", "Y", "VDD", "VSS"),
               "nand3": ("A", "B", "C", "Y", "VDD", "VSS"), "dff": ("D", "CLK", "Q", "VDD", "VSS")}
SUPPLIES = ("VDD", "VSS")


def inverter(fingers):
    """An inverter stage of fingers gates on A, its outputs at every other region."""
    n = tuple("Y" if i % 2 else "VSS" for i in range(fingers + 1))
    p = tuple("Y" if i % 2 else "VDD" for i in range(fingers + 1))
    return n, p, ("A",) * fingers


def dff_stages(fingers):
    """The master-slave flip-flop: two gated latches of four NAND gates each, the master open while
    CLK is low and the slave while it is high, and an inverter of QSB that drives Q. The master
    opens one inverter delay after the slave closes at the falling edge, so no value passes both
    there. The order and the inputs of each gate keep the nets on four track heights, which is
    all that the row of ihp-sg13g2 leaves between its bands."""
    return (
        ("G0_", inverter(1), {"A": "CLK", "Y": "CKB"}),
        ("M1_", NAND2, {"A": "D", "B": "CKB", "Y": "SM"}),
        ("M2_", NAND2, {"A": "SM", "B": "CKB", "Y": "RM"}),
        ("M3_", NAND2, {"A": "SM", "B": "QMB", "Y": "QM"}),
        ("M4_", NAND2, {"A": "RM", "B": "QM", "Y": "QMB"}),
        ("S1_", NAND2, {"A": "QM", "B": "CLK", "Y": "SS"}),
        ("S2_", NAND2, {"A": "QMB", "B": "CLK", "Y": "RS"}),
        ("S3_", NAND2, {"A": "SS", "B": "QSB", "Y": "QS"}),
        ("S4_", NAND2, {"A": "RS", "B": "QS", "Y": "QSB"}),
        ("G9_", inverter(fingers), {"A": "QSB", "Y": "Q"}),
    )


def logic_stages(cell, fingers):
    """The stages of a logic cell, each as (prefix, stage, nets). A NAND of more than one finger is
    that many NAND stages side by side, each with its own stack."""
    if cell == "inv":
        return (("", inverter(fingers), {}),)
    if cell == "dff":
        return dff_stages(fingers)
    stage = {"nand2": NAND2, "nand3": NAND3}[cell]
    if fingers == 1:
        return (("", stage, {}),)
    return tuple((f"C{i}_", stage, {}) for i in range(fingers))


def stage_net(prefix, nets, name):
    if name in nets:
        return nets[name]
    if name in SUPPLIES or not prefix or name in LOGIC_PORTS["nand3"]:
        return name
    return prefix + name


def logic_devices(sizes, cell, fingers=None):
    """Every finger of a logic cell as a device of its own, from the stages that its layout draws."""
    entry = sizes.logic[cell]
    fingers = entry.fingers if fingers is None else fingers
    devices = []
    for prefix, (n_regions, p_regions, gates), nets in logic_stages(cell, fingers):
        for band, kind, regions in (("N", "nfet", n_regions), ("P", entry.pfet_kind, p_regions)):
            role = f"{cell}_{band.lower()}"
            for i, gate in enumerate(gates):
                devices.append((f"{prefix}{band}{i}", kind, role, stage_net(prefix, nets, regions[i + 1]),
                                stage_net(prefix, nets, gate), stage_net(prefix, nets, regions[i])))
    return tuple(devices)


# The rows block that the checks read: every logic cell stands beside itself and beside each
# other cell once in each order, between tap strips close enough that every diffusion lies within
# the latch-up distance of a tap. Its rows are alike, each mirrored in y on the one below, so that
# tap strips stand over tap strips as in the arrays.
LOGIC_ROWS = "sram8t_logic_rows"
ROW_GROUPS = (("inv", "inv", "nand2", "inv", "nand3", "inv"), ("inv", "dff", "nand2"),
              ("nand2", "nand2", "nand3", "nand2"), ("nand2", "dff", "nand3"), ("nand3", "nand3", "dff", "inv"))
# two flip-flops side by side, where both lie within the latch-up distance of the tap strips at
# their ends
PAIRED = ("dff", "dff")
LOGIC_ROW_COUNT = 3


def row_kinds(groups):
    """The cells of a row of the rows block, left to right, with a tap strip before every group."""
    kinds = []
    for group in groups:
        kinds += ["tap", *group]
    return kinds + ["tap"]


def row_pin(row, slot, port):
    return port if port in SUPPLIES else f"R{row}C{slot}_{port}"


def logic_rows_subckt(kit, sizes, groups):
    """The rows block of groups: every logic cell of each row, its ports named after its row and slot."""
    lines = [subckt(kit, sizes, f"sram8t_{cell}") for cell in LOGIC_PORTS]
    ports, instances = [], []
    for row in range(LOGIC_ROW_COUNT):
        for slot, kind in enumerate(row_kinds(groups)):
            if kind == "tap":
                continue
            nets = [row_pin(row, slot, port) for port in LOGIC_PORTS[kind]]
            ports += [net for net in nets if net not in SUPPLIES]
            instances.append(f"XR{row}C{slot} {' '.join(nets)} sram8t_{kind}")
    lines.append(f".subckt {LOGIC_ROWS} {' '.join(ports + list(SUPPLIES))}")
    return "\n".join(lines + instances + [f".ends {LOGIC_ROWS}\n"])


def logic_name(sizes, cell, fingers=None):
    """sram8t_<cell> at the fingers of its sizes, and sram8t_<cell>_x<fingers> at any other count."""
    if fingers is None or fingers == sizes.logic[cell].fingers:
        return f"sram8t_{cell}"
    return f"sram8t_{cell}_x{fingers}"


def logic_variant(name):
    """The cell and the finger count of a logic cell of another size, or None."""
    for cell in LOGIC_PORTS:
        stem = f"sram8t_{cell}_x"
        if name.startswith(stem) and name[len(stem):].isdigit() and int(name[len(stem):]) > 0:
            return cell, int(name[len(stem):])
    return None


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
    "sram8t_inv": (LOGIC_PORTS["inv"], lambda sizes: logic_devices(sizes, "inv")),
    "sram8t_nand2": (LOGIC_PORTS["nand2"], lambda sizes: logic_devices(sizes, "nand2")),
    "sram8t_nand3": (LOGIC_PORTS["nand3"], lambda sizes: logic_devices(sizes, "nand3")),
    "sram8t_dff": (LOGIC_PORTS["dff"], lambda sizes: logic_devices(sizes, "dff")),
}

BODY = {"nfet": "VSS", "pfet": "VDD", "pre": "VDD", "foot_n": "VSS", "foot_p": "VDD"}


def topology(name):
    """Ports and devices of a cell of TOPOLOGY, or of a logic cell of another size."""
    if name in TOPOLOGY:
        return TOPOLOGY[name]
    variant = logic_variant(name)
    if variant is None:
        raise KeyError(f"no topology for cell {name}")
    cell, fingers = variant
    return LOGIC_PORTS[cell], lambda sizes: logic_devices(sizes, cell, fingers)


def um(nm):
    return f"{nm / 1000:g}"


def device(kit, sizes, dev, kind, role, d, g, s):
    prefix, unit = kit.spice["prefix"], kit.spice.get("unit", "")
    size = sizes[role]
    return f"{prefix}{dev} {d} {g} {s} {BODY[kind]} {kit.mos[kind].model} w={um(size.w)}{unit} l={um(size.l)}{unit}"


def subckt(kit, sizes, name):
    ports, devices = topology(name)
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


def write_schematic(kit, sizes, name, path, groups=None):
    """The schematic of one cell; the rows block takes the groups that its layout was drawn with."""
    body = logic_rows_subckt(kit, sizes, groups) if name == LOGIC_ROWS else subckt(kit, sizes, name)
    text = f"* {name}, {kit.name}, written by frieze_tile.netlist from {Path(sizes.path).name}\n" + body
    write_atomic(path, lambda tmp: open(tmp, "w").write(text))
