import os
from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect
from laygo2.object.template import NativeInstanceTemplate


class Library:
    """klayout.db cells of one kit: devices, vias and assembled cells, all without labels.

    laygo2 designs are exported into this layout; labels are added only when a top cell
    is written, so that flattening never carries a subcell's label into its parent."""

    def __init__(self, kit):
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.dbu = kit.dbu_um
        self.templates = {}
        self.devices = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def role(self, role):
        return self.layer(self.kit.layers[role])

    def has(self, name):
        return name in self.templates

    def add_cell(self, name, draw, pins=None, bbox=None):
        """Create cell name, let draw(cell) fill it, and register a laygo2 template for it."""
        cell = self.layout.create_cell(name)
        draw(cell)
        if bbox is None:
            b = cell.bbox()
            bbox = [[b.left, b.bottom], [b.right, b.top]]
        pins = pins or {}
        self.templates[name] = NativeInstanceTemplate(
            libname=self.kit.name, cellname=name, bbox=bbox,
            pins={k: Pin(xy=v["xy"], layer=[v["role"], "pin"], netname=k) for k, v in pins.items()},
        )
        return self.templates[name]

    def box(self, cell, role, x0, y0, x1, y1):
        cell.shapes(self.role(role)).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))

    def export(self, design, bbox, pins):
        """Write a laygo2 Design into a new cell of the library and register its template."""
        def draw(cell):
            for _, item in design.items():
                if isinstance(item, Rect):
                    (x0, y0), (x1, y1) = np.sort(item.xy, axis=0)
                    h, v = item.hextension, item.vextension
                    self.box(cell, item.layer[0], x0 - h, y0 - v, x1 + h, y1 + v)
                elif isinstance(item, Instance):
                    self._insert(cell, item)
        return self.add_cell(design.cellname, draw, pins=pins, bbox=bbox)

    def _insert(self, cell, inst):
        sub = self.layout.cell(inst.cellname)
        if sub is None:
            raise KeyError(f"no cell {inst.cellname} in the library")
        x, y = (int(v) for v in inst.xy)
        rot, mirror = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}[inst.transform]
        trans = kdb.Trans(rot, mirror, x, y)
        cell.insert(kdb.CellInstArray(sub.cell_index(), trans))

    def flat_region(self, name, role):
        """Merged shapes of one role in cell name, flattened."""
        cell = self.layout.cell(name)
        region = kdb.Region(cell.begin_shapes_rec(self.role(role)))
        return region.merged()

    def write(self, name, path, pins):
        """Write cell name flat to GDS with a pin shape and a label for every port."""
        out = kdb.Layout()
        out.dbu = self.layout.dbu
        top = out.create_cell(name)
        top.copy_tree(self.layout.cell(name))
        top.flatten(-1, True)
        for net, (role, (x0, y0, x1, y1)) in pins.items():
            top.shapes(out.layer(*self.kit.pins[role])).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
            label = kdb.Text(net, kdb.Trans(int((x0 + x1) // 2), int((y0 + y1) // 2)))
            top.shapes(out.layer(*self.kit.labels[role])).insert(label)
        write_atomic(path, lambda tmp: out.write(tmp))


    def write_hierarchy(self, name, path, pins):
        """Write cell name to GDS keeping its own instances, each of them flattened.

        Arrays are written so, which lets the own checks tell live cells from dummies by name."""
        out = kdb.Layout()
        out.dbu = self.layout.dbu
        top = out.create_cell(name)
        top.copy_tree(self.layout.cell(name))
        for index in list(top.each_child_cell()):
            out.cell(index).flatten(-1, True)
        for net, (role, (x0, y0, x1, y1)) in pins.items():
            top.shapes(out.layer(*self.kit.pins[role])).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
            label = kdb.Text(net, kdb.Trans(int((x0 + x1) // 2), int((y0 + y1) // 2)))
            top.shapes(out.layer(*self.kit.labels[role])).insert(label)
        write_atomic(path, lambda tmp: out.write(tmp))


def write_atomic(path, write):
    """Write through a temporary name and rename, so no half-written file is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}{path.suffix}")
    try:
        write(str(tmp))
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()


def new_design(kit, name):
    return Design(name=name, libname=kit.name)


def rect(design, role, x0, y0, x1, y1):
    design.append(Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[role, "drawing"]))
