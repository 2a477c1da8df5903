import klayout.db as kdb

from frieze_tile.layout import write_atomic

DIRECTIONS = {"WWL": "INPUT", "RWL": "INPUT", "G": "INPUT", "PRE_N": "INPUT", "RBL": "OUTPUT", "D": "OUTPUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}
HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def rect(box):
    x0, y0, x1, y1 = box
    return f"        RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;"


def site_lef(kit, height):
    site = kit.site
    return (HEADER + f"SITE {site['name']}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {um(site['width_nm'])} BY {um(height)} ;\nEND {site['name']}\n\nEND LIBRARY\n")


def macro_lef(lib, cell):
    """LEF abstract of a row cell: its outline on the site, its pins, and every other wire as obstruction."""
    kit = lib.kit
    lines = [HEADER, f"MACRO {cell.name}", "  CLASS CORE ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {um(cell.width)} BY {um(cell.height)} ;", "  SYMMETRY X Y ;", f"  SITE {kit.site['name']} ;"]
    pin_boxes = {}
    for net in cell.ports:
        role, box = cell.pins[net]
        pin_boxes.setdefault(role, []).append(box)
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS.get(net, 'INOUT')} ;",
                  f"    USE {USES.get(net, 'SIGNAL')} ;"]
        if net in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {kit.lef_layers[role]} ;", rect(box), "    END", f"  END {net}"]
    lines.append("  OBS")
    for role in ("local", "h", "v"):
        region = lib.flat_region(cell.name, role)
        for box in pin_boxes.get(role, []):
            region -= kdb.Region(kdb.Box(*box))
        boxes = [p.bbox() for p in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each()]
        if boxes:
            lines.append(f"      LAYER {kit.lef_layers[role]} ;")
            lines += [rect((b.left, b.bottom, b.right, b.top)) for b in sorted(boxes, key=lambda b: (b.bottom, b.left))]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(path, text):
    write_atomic(path, lambda tmp: open(tmp, "w").write(text))
