"""Well and substrate ties of a drawn cell, traced through the contacts and wiring layers."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from frieze_tile.checks import CheckError
from frieze_tile.checks.files import judge_files
from frieze_tile.errors import InputError
from frieze_tile.kits import load_kit

WIRES = (("diff_cut", "local"), ("local", "local_cut"), ("local_cut", "h"), ("h", "h_cut"), ("h_cut", "v"))
SUPPLY = {"ntap": "VDD", "ptap": "VSS"}


@dataclass(frozen=True)
class Tie:
    kind: str
    net: str
    x_um: float
    y_um: float


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CheckError(f"{path}: cannot be read as a layout: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def ties(path, kit):
    """Every n-tap and p-tap of the layout with the name of the net it reaches."""
    layout, top = read_layout(path)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layer = {}
    for role in {r for pair in WIRES for r in pair} | {"tap", "well", "pimp", "poly", "diff"}:
        layer[role] = l2n.make_layer(layout.layer(*kit.layers[role]), role)
    ntap = layer["tap"] & layer["well"]
    ntap -= layer["pimp"]
    ptap = layer["tap"] & layer["pimp"]
    ptap -= layer["well"]
    if kit.layers["tap"] == kit.layers["diff"]:
        # taps share the diffusion layer with transistors: leave out any piece under a gate
        gates = layer["diff"] & layer["poly"]
        ntap = ntap.not_interacting(gates)
        ptap = ptap.not_interacting(gates)
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")
    for role in ("local", "h", "v"):
        l2n.connect(layer[role])
        text = l2n.make_text_layer(layout.layer(*kit.labels[role]), f"{role}_label")
        l2n.connect(layer[role], text)
    for a, b in WIRES:
        l2n.connect(layer[a], layer[b])
    for region in (ntap, ptap):
        l2n.connect(region)
        l2n.connect(region, layer["diff_cut"])
    l2n.extract_netlist()

    found = []
    dbu = layout.dbu
    for kind, region in (("ntap", ntap), ("ptap", ptap)):
        for poly in region.merged().each():
            point = poly.bbox().center()
            net = l2n.probe_net(region, kdb.DPoint(point.x * dbu, point.y * dbu))
            name = net.expanded_name() if net is not None else ""
            found.append(Tie(kind, name, round(point.x * dbu, 3), round(point.y * dbu, 3)))
    return found


def judge(path, kit):
    """Violations: a missing kind of tie, a tie on the wrong or no supply, or the supplies shorted."""
    found = ties(path, kit)
    problems = []
    for kind, supply in SUPPLY.items():
        mine = [t for t in found if t.kind == kind]
        if not mine:
            problems.append(f"{path}: no {kind} to {supply}")
        for t in mine:
            if t.net != supply:
                reached = t.net or "no labelled net"
                problems.append(f"{path}: {kind} at ({t.x_um}, {t.y_um}) um reaches {reached}, not {supply}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.checks.ties",
                                     description="every cell ties its well to VDD and its substrate to VSS")
    parser.add_argument("--kit", required=True)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
    except InputError as err:
        print(f"ties: cannot check: {err}", file=sys.stderr)
        return 2
    return judge_files("ties", args.gds, lambda path: judge(path, kit), "both wells tied to their supplies")


if __name__ == "__main__":
    sys.exit(main())
