"""SPICE schematics of the cells, written from the sizes and the topology alone."""

from pathlib import Path

from frieze_tile.cell import CELL_PORTS
from frieze_tile.layout import write_atomic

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
}

BODY = {"nfet": "VSS", "pfet": "VDD"}


def um(nm):
    return f"{nm / 1000:g}"


def device(kit, sizes, dev, kind, role, d, g, s):
    prefix, unit = kit.spice["prefix"], kit.spice.get("unit", "")
    size = sizes[role]
    return f"{prefix}{dev} {d} {g} {s} {BODY[kind]} {kit.mos[kind].model} w={um(size.w)}{unit} l={um(size.l)}{unit}"


def subckt(kit, sizes, name):
    ports, devices = TOPOLOGY[name]
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device(kit, sizes, *entry) for entry in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_schematic(kit, sizes, name, path):
    text = f"* {name}, {kit.name}, written by frieze_tile.netlist from {Path(sizes.path).name}\n" + subckt(kit, sizes, name)
    write_atomic(path, lambda tmp: open(tmp, "w").write(text))
