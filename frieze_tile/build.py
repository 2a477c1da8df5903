import dataclasses
from pathlib import Path

from frieze_tile.array import Family, array, plan
from frieze_tile.cell import bitcell, primitives, tile, vcg_tile
from frieze_tile import decoder
from frieze_tile.errors import InputError
from frieze_tile.floorplan import floorplan
from frieze_tile.grids import technology
from frieze_tile.kits import load_kit
from frieze_tile.layout import Library
from frieze_tile.netlist import LOGIC_ROWS, array_ports, write_array_schematic, write_schematic
from frieze_tile.primitives.foot import foot
from frieze_tile.primitives.logic import logic_cell, logic_rows, row_groups
from frieze_tile.primitives.precharge import precharge
from frieze_tile.primitives.rowdec import build_all as build_decoders
from frieze_tile.primitives.tap import tap
from frieze_tile.sizes import LOGIC, default_sizes_file, load_sizes
from frieze_tile.views.lef import block_lef, macro_lef, site_lef, write_lef

ROW_CELLS = ("sram8t_xhalf", "sram8t_wpair", "sram8t_rstack", "sram8t_tap", "sram8t_cell",
             "sram8t_precharge", "sram8t_dummy")
BLOCKS = ("sram8t_tile",)
# the cells of the read port with a virtual cell ground, drawn on a floorplan with an RGND track
VCG_ROW_CELLS = ("sram8t_vcg_cell", "sram8t_vcg_dummy", "sram8t_vcg_dummy_through", "sram8t_vcg_tap", "sram8t_foot")
# the VCG precharge cell is a row cell of its own where the VCG row is higher than release 1's
VCG_PRECHARGE = "sram8t_vcg_precharge"
VCG_BLOCKS = ("sram8t_vcg_tile",)
VCG_ARRAYS = (("sram8t_vcg_array_16x16", 16, 16),)
VCG_SITE = "sram8t_vcg_site"
# the logic cells of the periphery, one VCG row high, and the block of their rows that the
# checks read
LOGIC_CELLS = tuple(f"sram8t_{cell}" for cell in LOGIC)
LOGIC_BLOCKS = (LOGIC_ROWS,)
# the predecoders and the row decoders, blocks one VCG row high for each of their rows
DECODER_BLOCKS = tuple(decoder.PREDECODERS) + tuple(decoder.DECODERS)
# ports of the decoders' blocks whose direction their name does not give
DECODER_DIRECTIONS = {"A": "INPUT", "EN": "INPUT", "P": "OUTPUT", "WA": "INPUT", "RA": "INPUT", "WEN": "INPUT",
                      "REN": "INPUT", "WWL": "OUTPUT", "RWL": "OUTPUT"}
# arrays of every build, as (name, rows, columns); the column is an array one live column wide
ARRAYS = (("sram8t_col16", 16, 1), ("sram8t_array_8x8", 8, 8), ("sram8t_array_12x8", 12, 8),
          ("sram8t_array_13x9", 13, 9), ("sram8t_array_16x16", 16, 16))
# Slices of the arrays' row counts, two live columns with a tap strip between them, so that the
# first live column has the strip's VDD strap beside its RBL, as the slowest columns of every
# array have. The arrays' Liberty is characterised on them, and they have no views of their own.
SLICES = (("sram8t_slice_8", 8, 2), ("sram8t_slice_12", 12, 2), ("sram8t_slice_13", 13, 2),
          ("sram8t_slice_16", 16, 2))
SLICE_SEGMENT = 2
SIZE_RANGE = (8, 16)


def array_dimension(name, value):
    """Rows or columns of an array: an integer from 8 to 16."""
    lo, hi = SIZE_RANGE
    text = str(value).strip()
    if isinstance(value, bool) or not text.lstrip("+").isdigit():
        raise InputError(f"{name} = {value!r} is not an integer: give an integer from {lo} to {hi}")
    n = int(text)
    if not lo <= n <= hi:
        raise InputError(f"{name} = {n} is out of range: give an integer from {lo} to {hi}")
    return n


def array_name(rows, cols):
    return f"sram8t_array_{rows}x{cols}"


def cell_list(text, arrays):
    cells = (ROW_CELLS + BLOCKS + tuple(name for name, _, _ in arrays + SLICES) + VCG_ROW_CELLS
             + (VCG_PRECHARGE,) + VCG_BLOCKS + tuple(name for name, _, _ in VCG_ARRAYS) + LOGIC_CELLS + LOGIC_BLOCKS + DECODER_BLOCKS)
    if text is None:
        return cells
    names = tuple(n for n in text.split(",") if n)
    unknown = [n for n in names if n not in cells]
    if unknown or not names:
        raise InputError(f"cells {text!r}: name cells from {', '.join(cells)}")
    return names


def bitcell_outline(kit, sizes):
    """Width and height in nm of the bitcell drawn with sizes, without writing any file."""
    fp = floorplan(kit, sizes)
    lib = Library(kit)
    grids = technology(lib, fp)
    cell = bitcell(lib, fp, grids, primitives(lib, fp, grids, sizes))
    return cell.width, fp.height


def drawable(kit, sizes):
    """None where the bitcell and the precharge cell can be drawn with sizes, else the reason."""
    try:
        fp = floorplan(kit, sizes)
        lib = Library(kit)
        grids = technology(lib, fp)
        prims = primitives(lib, fp, grids, sizes)
        cell = bitcell(lib, fp, grids, prims)
        bitcell(lib, fp, grids, prims, name="sram8t_dummy", dummy=True)
        precharge(lib, fp, grids, sizes, cell)
    except (InputError, ValueError) as err:
        return str(err)
    return None


def vcg_precharge_name(kit, sizes):
    """The precharge cell of the VCG arrays: release 1's where the VCG row differs from its
    floorplan only by the RGND track, which leaves the precharge cell as it was, else a VCG one."""
    same = dataclasses.replace(floorplan(kit, sizes, rgnd=True), rgnd=None) == floorplan(kit, sizes)
    return "sram8t_precharge" if same else VCG_PRECHARGE


def vcg_family(kit, sizes):
    """The VCG cells in a library of their own, on the floorplan with the RGND track, and the
    names that its arrays are assembled from."""
    if "fn" not in sizes.devices:
        raise InputError(f"sizes file {sizes.path} has no [foot] section, which the VCG cells need")
    fp = floorplan(kit, sizes, rgnd=True)
    lib = Library(kit)
    grids = technology(lib, fp)
    prims = primitives(lib, fp, grids, sizes, prefix="sram8t_vcg")
    cells = {
        "sram8t_vcg_cell": bitcell(lib, fp, grids, prims, name="sram8t_vcg_cell"),
        "sram8t_vcg_dummy": bitcell(lib, fp, grids, prims, name="sram8t_vcg_dummy", dummy=True),
        "sram8t_vcg_dummy_through": bitcell(lib, fp, grids, prims, name="sram8t_vcg_dummy_through", dummy=True,
                                            through=True),
        "sram8t_vcg_tap": prims["tap"],
        "sram8t_foot": foot(lib, fp, grids, sizes),
    }
    pre = vcg_precharge_name(kit, sizes)
    cells[pre] = precharge(lib, fp, grids, sizes, cells["sram8t_vcg_cell"], name=pre)
    cells["sram8t_vcg_tile"] = vcg_tile(lib, fp, grids, cells["sram8t_vcg_cell"], prims["tap"], cells["sram8t_foot"])
    family = Family(live="sram8t_vcg_cell", dummy="sram8t_vcg_dummy", tap="sram8t_vcg_tap", precharge=pre,
                    through="sram8t_vcg_dummy_through", foot="sram8t_foot")
    return lib, fp, cells, family


def logic_family(kit, sizes):
    """The logic cells in a library of their own, on the floorplan of the VCG cells, with the rows
    block, whose tap strips are the VCG tap strip."""
    if not sizes.logic:
        raise InputError(f"sizes file {sizes.path} has no [logic] section, which the logic cells need")
    fp = floorplan(kit, sizes, rgnd=True)
    lib = Library(kit)
    grids = technology(lib, fp)
    cells = {name: logic_cell(lib, fp, sizes, cell) for cell, name in zip(LOGIC, LOGIC_CELLS)}
    parts = {cell: cells[name] for cell, name in zip(LOGIC, LOGIC_CELLS)}
    parts["tap"] = tap(lib, fp, grids, sizes, name="sram8t_vcg_tap")
    groups = row_groups(kit, parts)
    _, pins = logic_rows(lib, fp, parts, groups)
    return lib, fp, cells, (groups, pins)


def decoder_family(kit, sizes, names=DECODER_BLOCKS):
    """The predecoders and row decoders named, in a library of their own on the floorplan of the VCG
    cells, with their gate cells and tap strip."""
    if not sizes.rowdec:
        raise InputError(f"sizes file {sizes.path} has no [rowdec] section, which the decoders need")
    fp = floorplan(kit, sizes, rgnd=True)
    lib = Library(kit)
    try:
        _, blocks = build_decoders(lib, fp, sizes, names)
    except ValueError as err:
        raise InputError(f"sizes file {sizes.path}: the [rowdec] sizes leave a decoder unroutable: {err}") from None
    return lib, fp, blocks


def block_ports(name):
    if name in decoder.PREDECODERS:
        return decoder.PREDECODERS[name].ports()
    return decoder.DECODERS[name].ports()


def build(kit_name, rows=16, cols=16, sizes_file=None, out="build", only=None):
    """Generate every cell of one kit, or only the cells named, after all inputs are checked."""
    kit = load_kit(kit_name)
    rows = array_dimension("rows", rows)
    cols = array_dimension("cols", cols)
    sizes = load_sizes(sizes_file or default_sizes_file(kit.name), kit)
    extra = array_name(rows, cols)
    arrays = ARRAYS if any(name == extra for name, _, _ in ARRAYS) else ARRAYS + ((extra, rows, cols),)
    wanted = cell_list(only, arrays)
    fp = floorplan(kit, sizes)
    lib = Library(kit)
    grids = technology(lib, fp)
    prims = primitives(lib, fp, grids, sizes)
    cells = {p.name: p for p in prims.values()}
    cells["sram8t_cell"] = bitcell(lib, fp, grids, prims)
    cells["sram8t_tile"] = tile(lib, fp, grids, cells["sram8t_cell"], prims["tap"])
    cells["sram8t_precharge"] = precharge(lib, fp, grids, sizes, cells["sram8t_cell"])
    cells["sram8t_dummy"] = bitcell(lib, fp, grids, prims, name="sram8t_dummy", dummy=True)
    del cells["sram8t_rstack_short"]
    vcg_names = VCG_ROW_CELLS + (VCG_PRECHARGE,) + VCG_BLOCKS + tuple(name for name, _, _ in VCG_ARRAYS)
    vcg = vcg_family(kit, sizes) if set(wanted) & set(vcg_names) else None
    if only is not None and VCG_PRECHARGE in wanted and vcg[3].precharge != VCG_PRECHARGE:
        raise InputError(f"{kit.name} draws no {VCG_PRECHARGE}: its VCG row has the height of release 1, "
                         f"so the VCG array uses {vcg[3].precharge}")

    root = Path(out) / kit.name
    for name, cell in cells.items():
        if name not in wanted:
            continue
        lib.write(name, root / "gds" / f"{name}.gds", cell.pins)
        write_schematic(kit, sizes, name, root / "spice" / f"{name}.spice")
        if name in ROW_CELLS:
            write_lef(root / "lef" / f"{name}.lef", macro_lef(lib, cell))
    write_lef(root / "lef" / f"{kit.site['name']}.lef", site_lef(kit, fp.height))

    built = {name: cells[name] for name in wanted if name in cells}
    if vcg is not None:
        vcg_lib, vcg_fp, vcg_cells, family = vcg
        for name, cell in vcg_cells.items():
            # release 1's precharge cell is written by its own family
            if name not in wanted or name not in vcg_names:
                continue
            vcg_lib.write(name, root / "gds" / f"{name}.gds", cell.pins)
            write_schematic(kit, sizes, name, root / "spice" / f"{name}.spice")
            if name in VCG_ROW_CELLS + (VCG_PRECHARGE,):
                write_lef(root / "lef" / f"{name}.lef", macro_lef(vcg_lib, cell, site=VCG_SITE))
            built[name] = cell
        write_lef(root / "lef" / f"{VCG_SITE}.lef", site_lef(kit, vcg_fp.height, VCG_SITE))
        for name, array_rows, array_cols in VCG_ARRAYS:
            if name not in wanted:
                continue
            plan, pins = array(vcg_lib, vcg_fp, vcg_cells, array_rows, array_cols, name, family=family)
            vcg_lib.write_hierarchy(name, root / "gds" / f"{name}.gds", pins)
            ports = array_ports(array_rows, array_cols, rgnd=True)
            write_lef(root / "lef" / f"{name}.lef", block_lef(vcg_lib, name, pins, ports, {"RGND": "OUTPUT"}))
            write_array_schematic(kit, sizes, name, array_rows, array_cols, root / "spice" / f"{name}.spice", family)
            built[name] = plan
    if set(wanted) & set(LOGIC_CELLS + LOGIC_BLOCKS):
        logic_lib, logic_fp, logic, (groups, rows_pins) = logic_family(kit, sizes)
        for name, cell in logic.items():
            if name not in wanted:
                continue
            logic_lib.write(name, root / "gds" / f"{name}.gds", cell.pins)
            write_schematic(kit, sizes, name, root / "spice" / f"{name}.spice")
            write_lef(root / "lef" / f"{name}.lef", macro_lef(logic_lib, cell, site=VCG_SITE))
            built[name] = cell
        write_lef(root / "lef" / f"{VCG_SITE}.lef", site_lef(kit, logic_fp.height, VCG_SITE))
        if LOGIC_ROWS in wanted:
            logic_lib.write(LOGIC_ROWS, root / "gds" / f"{LOGIC_ROWS}.gds", rows_pins)
            write_schematic(kit, sizes, LOGIC_ROWS, root / "spice" / f"{LOGIC_ROWS}.spice", groups)
            built[LOGIC_ROWS] = rows_pins
    chosen = [name for name in DECODER_BLOCKS if name in wanted]
    if chosen:
        decoder_lib, _, blocks = decoder_family(kit, sizes, chosen)
        for name, (width, pins) in blocks.items():
            decoder_lib.write(name, root / "gds" / f"{name}.gds", pins)
            decoder.write_schematic(kit, sizes, name, root / "spice" / f"{name}.spice")
            write_lef(root / "lef" / f"{name}.lef", block_lef(decoder_lib, name, pins, block_ports(name),
                                                                DECODER_DIRECTIONS))
            built[name] = pins
    for name, array_rows, array_cols in arrays + SLICES:
        if name not in wanted:
            continue
        sliced = (name, array_rows, array_cols) in SLICES
        plan, pins = array(lib, fp, cells, array_rows, array_cols, name, SLICE_SEGMENT if sliced else None)
        lib.write_hierarchy(name, root / "gds" / f"{name}.gds", pins)
        if not sliced:
            write_lef(root / "lef" / f"{name}.lef", block_lef(lib, name, pins, array_ports(array_rows, array_cols)))
        write_array_schematic(kit, sizes, name, array_rows, array_cols, root / "spice" / f"{name}.spice")
        built[name] = plan
    return built


def array_plan(kit_name, rows, cols, per_segment=None):
    """The plan of an array of the kit's designed sizes, without writing any file."""
    kit = load_kit(kit_name)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    fp = floorplan(kit, sizes)
    lib = Library(kit)
    grids = technology(lib, fp)
    prims = primitives(lib, fp, grids, sizes)
    return plan(lib, fp, bitcell(lib, fp, grids, prims), prims["tap"], rows, cols, "plan", per_segment)
