import klayout.db as kdb

from frieze_tile.layout import write_atomic

DIRECTIONS = {"WWL": "INPUT", "RWL": "INPUT", "G": "INPUT", "PRE_N": "INPUT", "RBL": "OUTPUT", "D": "OUTPUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}
HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
ROUTING = ("local", "h", "v")


def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def rect(box):
    x0, y0, x1, y1 = box
    return f"        RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;"


def banner(name, kit):
    return f"# {name}, {kit.name}, written by frieze_tile.views.lef\n"


def site_lef(kit, height, name=None):
    name = name or kit.site["name"]
    return (banner(name, kit) + HEADER + f"SITE {name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {um(kit.site['width_nm'])} BY {um(height)} ;\nEND {name}\n\nEND LIBRARY\n")


def pin_lines(kit, net, role, boxes, abutment, direction=None):
    base = net.split("[")[0]
    direction = direction or DIRECTIONS.get(base, "INOUT")
    lines = [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {USES.get(base, 'SIGNAL')} ;"]
    if abutment and base in USES:
        lines.append("    SHAPE ABUTMENT ;")
    return lines + ["    PORT", f"      LAYER {kit.lef_layers[role]} ;"] + [rect(box) for box in boxes] + ["    END", f"  END {net}"]


def rectangles(region):
    """Boxes of a Manhattan region, cut into horizontal or vertical slabs, whichever gives fewer."""
    slabs = [region.decompose_trapezoids_to_region(mode) for mode in (kdb.Polygon.TD_htrapezoids, kdb.Polygon.TD_vtrapezoids)]
    boxes = [p.bbox() for p in min(slabs, key=lambda r: r.count()).each()]
    return [(b.left, b.bottom, b.right, b.top) for b in sorted(boxes, key=lambda b: (b.bottom, b.left))]


def obstruction_lines(lib, name, pin_boxes):
    """Every wire of the cell on the routing layers, less its pin shapes."""
    lines = ["  OBS"]
    for role in ROUTING:
        region = lib.flat_region(name, role)
        for box in pin_boxes.get(role, []):
            region -= kdb.Region(kdb.Box(*box))
        boxes = [p.bbox() for p in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each()]
        if boxes:
            lines.append(f"      LAYER {lib.kit.lef_layers[role]} ;")
            lines += [rect((b.left, b.bottom, b.right, b.top)) for b in sorted(boxes, key=lambda b: (b.bottom, b.left))]
    return lines + ["  END"]


def block_shapes(lib, name, pins):
    """PIN shapes and obstructions of a block, by routing layer.

    Each routing layer that the block uses is obstructed across the outline, except within the
    layer's spacing of a pin, so that a via landing on a pin is not refused for its spacing to an
    obstruction that abuts the pin. The pin's own metal in that clearance is added to its PIN, and
    any other metal there to the obstruction, so that every shape of the layer stays covered.

    Every PIN rectangle of a lower layer, grown by this layer's spacing, is a window in the
    obstruction, so that a via and its landing fit over the pin. Inside a window only the block's
    own wires are obstructed, each by rectangles of its own rather than merged into the rest."""
    outline = lib.layout.cell(name).bbox()
    shapes, obstructions, below = {}, {}, []
    for role in ROUTING:
        metal = lib.flat_region(name, role)
        if metal.is_empty():
            continue
        space = lib.kit.rules[f"{role}_space"]
        clear, covered = kdb.Region(), kdb.Region()
        for net, (pin_role, box) in pins.items():
            if pin_role != role:
                continue
            pin = kdb.Region(kdb.Box(*box))
            around = kdb.Region(kdb.Box(*box).enlarged(space, space))
            own = (pin + (metal.interacting(pin) & around)).merged()
            shapes[net] = rectangles(own)
            clear += around
            covered += own

        windows = kdb.Region()
        for x0, y0, x1, y1 in below:
            windows.insert(kdb.Box(x0, y0, x1, y1).enlarged(space, space))
        windows.merge()
        outside = (kdb.Region(outline) - clear - windows) + ((metal & clear) - covered - windows)
        obstructions[role] = rectangles(outside) + rectangles((metal & windows) - covered)

        below += [box for net, (pin_role, _) in pins.items() if pin_role == role for box in shapes[net]]
    return shapes, obstructions


def macro_lef(lib, cell, site=None):
    """LEF abstract of a row cell: its outline on the site, its pins, and every other wire as obstruction."""
    kit = lib.kit
    lines = [banner(cell.name, kit) + HEADER, f"MACRO {cell.name}", "  CLASS CORE ;", f"  FOREIGN {cell.name} 0 0 ;",
             "  ORIGIN 0 0 ;", f"  SIZE {um(cell.width)} BY {um(cell.height)} ;", "  SYMMETRY X Y ;",
             f"  SITE {site or kit.site['name']} ;"]
    pin_boxes = {}
    for net in cell.ports:
        role, box = cell.pins[net]
        pin_boxes.setdefault(role, []).append(box)
        lines += pin_lines(kit, net, role, [box], abutment=True, direction=cell.directions.get(net))
    lines += obstruction_lines(lib, cell.name, pin_boxes)
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def block_lef(lib, name, pins, ports, directions=None):
    """LEF abstract of a block: the bounding box of every layer, the labelled pins in the order of
    ports, and one obstruction on each routing layer (see block_shapes).

    The shapes keep the layout's coordinates, and ORIGIN moves the lower left corner of the
    bounding box, which the guard ring of an array puts below and left of (0, 0), onto the
    placement point. directions gives the direction of a bus by its name where it differs from
    the usual one."""
    kit = lib.kit
    directions = directions or {}
    box = lib.layout.cell(name).bbox()
    lines = [banner(name, kit) + HEADER, f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;", f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;"]
    shapes, obstructions = block_shapes(lib, name, {net: pins[net] for net in ports})
    for net in ports:
        lines += pin_lines(kit, net, pins[net][0], shapes[net], abutment=False,
                           direction=directions.get(net.split("[")[0]))
    lines.append("  OBS")
    for role, boxes in obstructions.items():
        lines.append(f"      LAYER {kit.lef_layers[role]} ;")
        lines += [rect(box) for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(path, text):
    write_atomic(path, lambda tmp: open(tmp, "w").write(text))
