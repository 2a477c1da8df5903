"""Planted tie faults, written into a test's own folder from a freshly built tap strip."""

import klayout.db as kdb


def _load(src):
    layout = kdb.Layout()
    layout.read(str(src))
    return layout, layout.top_cells()[0]


def _box_of(layout, cell, spec):
    region = kdb.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    return region


def without_ntap_contacts(kit, src, dst):
    """The n-tap keeps its diffusion but loses every contact on it."""
    layout, top = _load(src)
    tap = _box_of(layout, top, kit.layers["tap"]) & _box_of(layout, top, kit.layers["well"])
    cuts = layout.layer(*kit.layers["diff_cut"])
    for shape in list(top.shapes(cuts).each()):
        if not (kdb.Region(shape.polygon) & tap).is_empty():
            top.shapes(cuts).erase(shape)
    layout.write(str(dst))


def supplies_shorted(kit, src, dst):
    """A strap on the second routing layer joins the VSS rail to the VDD rail."""
    layout, top = _load(src)
    box = top.bbox()
    width = kit.rules["h_width"]
    top.shapes(layout.layer(*kit.layers["h"])).insert(kdb.Box(box.left, box.bottom, box.left + width, box.top))
    layout.write(str(dst))


def without_ptap(kit, src, dst):
    """The substrate tie and its contacts are gone; the n-tap stays."""
    layout, top = _load(src)
    well = _box_of(layout, top, kit.layers["well"])
    for role in ("tap", "diff_cut"):
        index = layout.layer(*kit.layers[role])
        for shape in list(top.shapes(index).each()):
            if (kdb.Region(shape.polygon) & well).is_empty():
                top.shapes(index).erase(shape)
    layout.write(str(dst))
