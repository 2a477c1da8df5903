import os
import sys
import tempfile

import klayout.db as kdb

from frieze_tile.devices import MosGeometry, TieGeometry, threshold_box
from frieze_tile.errors import InputError
from frieze_tile.kits import MOS_KINDS

_loaded = set()


def load_library(kit):
    """Register the kit's PCell library in this process, once.

    The library's Python modules register it with KLayout when they are imported, as the
    kit's autorun macro does inside the KLayout application."""
    pcell = kit.extra["pcell"]
    if pcell["library"] in _loaded:
        return
    root = kit.root("PCells")
    os.environ.setdefault("KLAYOUT_PATH", str(root / pcell["klayout_path"]))
    for folder in reversed(pcell["python_path"]):
        path = str(root / folder)
        if path not in sys.path:
            sys.path.insert(0, path)
    # the library writes preprocessed modules under fixed names in the temporary folder and
    # removes them again, so builds running side by side (signoff's faults) race on them;
    # each process imports it with a temporary folder of its own
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="frieze-pcell-") as private:
        tempfile.tempdir = private
        try:
            for module in pcell["modules"]:
                __import__(module)
        finally:
            tempfile.tempdir = shared
    if kdb.Library.library_by_name(pcell["library"], pcell["technology"]) is None:
        raise InputError(f"kit {kit.name}: PCell library {pcell['library']} did not load")
    _loaded.add(pcell["library"])


def um(nm):
    return f"{nm / 1000:g}u"


def instantiate(kit, device, params):
    """One PCell, flattened, in a layout of its own; the kit's layers that are kept only."""
    load_library(kit)
    pcell = kit.extra["pcell"]
    layout = kdb.Layout()
    layout.dbu = kit.dbu_um
    layout.technology_name = pcell["technology"]
    variant = layout.create_cell(device, pcell["library"], params)
    if variant is None:
        raise InputError(f"kit {kit.name}: PCell {pcell['library']}.{device} cannot be made")
    top = layout.create_cell("device")
    top.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans()))
    top.flatten(-1, True)
    shapes = {}
    for layer, datatype in pcell["keep"]:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region = kdb.Region(top.shapes(index)).merged()
            if not region.is_empty():
                shapes[(layer, datatype)] = region
    return shapes


def layer_of(kit, role):
    return tuple(kit.layers[role])


def polygons(region):
    return sorted((p.bbox() for p in region.each()), key=lambda b: b.left)


def mos(lib, kind, w, gates, contacts):
    """Series gates as single-gate PCells, each one's drain region laid over the next one's source."""
    kit = lib.kit
    name = f"{kind}_w{w}_" + "_".join(f"l{l}" for l in gates)
    if name in lib.devices:
        return lib.devices[name]
    device = kit.extra["pcell"][MOS_KINDS[kind]]
    diff, poly, local = (layer_of(kit, role) for role in ("diff", "poly", "local"))

    merged, x = {}, 0
    for l in gates:
        shapes = instantiate(kit, device, {"w": um(w), "l": um(l), "ng": 1})
        columns = polygons(shapes[local])
        if len(columns) != 2:
            raise ValueError(f"{kit.name} {device}: expected two contact columns, found {len(columns)}")
        for key, region in shapes.items():
            merged.setdefault(key, kdb.Region())
            merged[key] += region.moved(x, 0)
        x += columns[1].left - columns[0].left

    # the diffusion starts at x = 0, y = 0
    origin = merged[diff].bbox()
    merged = {key: region.moved(-origin.left, -origin.bottom).merged() for key, region in merged.items()}
    box = merged[diff].bbox()
    gate_boxes = tuple((b.left, b.right) for b in polygons(merged[poly]))
    poly_box = merged[poly].bbox()
    columns = tuple((b.left, b.bottom, b.right, b.top) for b in polygons(merged[local]))
    if len(gate_boxes) != len(gates) or len(columns) != len(gates) + 1:
        raise ValueError(f"{name}: {len(gate_boxes)} gates and {len(columns)} contact columns after merging")
    threshold = threshold_box(kit, kind, box.right, box.height())

    def draw(cell):
        for (layer, datatype), region in merged.items():
            cell.shapes(lib.layout.layer(layer, datatype)).insert(region)
        if threshold is not None:
            lib.box(cell, kit.mos[kind].threshold, *threshold)

    lib.add_cell(name, draw, bbox=[[0, poly_box.bottom], [box.right, poly_box.top]])
    geometry = MosGeometry(name=name, kind=kind, w=w, height=box.height(), width=box.right,
                           gates=gate_boxes, columns=columns, poly_bottom=poly_box.bottom, poly_top=poly_box.top,
                           threshold=threshold)
    lib.devices[name] = geometry
    return geometry


def tie(lib, kind, w, l):
    kit = lib.kit
    name = f"{kind}_w{w}_l{l}"
    if name in lib.devices:
        return lib.devices[name]
    shapes = instantiate(kit, kit.extra["pcell"][kind], {"w": um(w), "l": um(l)})
    diff, local = layer_of(kit, "tap"), layer_of(kit, "local")
    box = shapes[diff].bbox()
    shapes = {key: region.moved(-box.left, -box.bottom) for key, region in shapes.items()}
    columns = polygons(shapes[local])
    if len(columns) != 1:
        raise ValueError(f"{kit.name} {kind}: expected one contact column, found {len(columns)}")
    c = columns[0]

    def draw(cell):
        for (layer, datatype), region in shapes.items():
            cell.shapes(lib.layout.layer(layer, datatype)).insert(region)

    lib.add_cell(name, draw, bbox=[[0, 0], [box.width(), box.height()]])
    geometry = TieGeometry(name=name, kind=kind, diffusion=(0, 0, box.width(), box.height()),
                           column=(c.left, c.bottom, c.right, c.top))
    lib.devices[name] = geometry
    return geometry
