"""Resistance of the row tracks of the VCG cells, from the kit's Magic tech file and the drawn pins."""

import re
from pathlib import Path

import klayout.db as db

from frieze_tile.errors import InputError

# Magic's sheet resistance of the layer that carries the row tracks (met1, Metal2), from the default
# variant of the kit's ngspice extraction style, in milliohm per square
MAGIC = {"sky130A": ("sky130A.tech", "allm1"), "ihp-sg13g2": ("ihp-sg13g2-extract.tech", "allm2")}


def sheet_ohms(kit):
    """Sheet resistance in ohm of the layer of the row tracks, from the kit's Magic tech file."""
    name, layer = MAGIC[kit.name]
    return magic_sheet_ohms(kit.root("Magic tech file") / "libs.tech" / "magic" / name, layer)


def magic_sheet_ohms(path, layer):
    """The first sheet resistance of layer after the start of the ngspice extraction style, in ohm."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise InputError(f"Magic tech file {path} cannot be read: {err}") from None
    style = re.search(r"^\s*style\s+ngspice\b", text, re.MULTILINE)
    if style is None:
        raise InputError(f"{path} has no ngspice extraction style")
    found = re.search(rf"^\s*resist\s+\({layer}\)/\w+\s+([0-9.]+)\s*$", text[style.end():], re.MULTILINE)
    if found is None:
        raise InputError(f"{path}: no sheet resistance of {layer} in the ngspice style")
    return float(found.group(1)) / 1000


def track_width_nm(kit, gds, label):
    """Width of the row track that label names in a built cell and the cell's width, from the pin
    shape under the label, which must span the cell."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise InputError(f"{gds} cannot be read: {err}") from None
    top = layout.top_cell()
    spot = None
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == label:
                spot = shape.text.trans.disp
    if spot is None:
        raise InputError(f"{gds}: no {label} label")
    pin = layout.find_layer(*kit.pins["h"])
    boxes = [] if pin is None else [s.bbox() for s in top.shapes(pin).each() if s.bbox().contains(spot)]
    if len(boxes) != 1:
        raise InputError(f"{gds}: {len(boxes)} pin shapes of the track layer under the {label} label, expected one")
    box, outline = boxes[0], top.bbox()
    if box.left != outline.left or box.right != outline.right:
        raise InputError(f"{gds}: the {label} pin does not span the cell")
    return box.height(), outline.width()
