import re
import subprocess
from collections import defaultdict

import klayout.db as kdb

from conftest import ROOT
from frieze_tile.build import ARRAYS, BLOCKS, ROW_CELLS
from frieze_tile.kits import load_kit
from frieze_tile.netlist import array_ports
from frieze_tile.sizes import default_sizes_file, load_sizes

ROUTING = ("local", "h", "v")
BUILD_OUTPUT = (".gds", ".gds2", ".oas", ".spef", ".def", ".raw", ".log", ".ext", ".sim", ".mag")


def test_every_cell_has_layout_schematic_and_row_lef(built):
    for name in ROW_CELLS + BLOCKS:
        assert (built / "gds" / f"{name}.gds").is_file()
        assert (built / "spice" / f"{name}.spice").is_file()
        assert (built / "lef" / f"{name}.lef").is_file() == (name in ROW_CELLS)
    assert "SITE sram8t_site" in (built / "lef" / "sram8t_site.lef").read_text()


def test_block_lef_holds_the_layout_box_and_the_ports_in_order(built):
    for name, rows, cols in ARRAYS:
        text = (built / "lef" / f"{name}.lef").read_text()
        assert text.startswith(f"# {name}, {built.name}, written by frieze_tile.views.lef\n")
        assert "CLASS BLOCK ;" in text and "SITE" not in text
        assert re.findall(r"^  PIN (\S+)$", text, re.M) == array_ports(rows, cols)
        layout = kdb.Layout()
        layout.read(str(built / "gds" / f"{name}.gds"))
        box = layout.top_cells()[0].dbbox()
        origin = [float(v) for v in re.search(r"ORIGIN (\S+) (\S+) ;", text).groups()]
        size = [float(v) for v in re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()]
        assert origin == [round(-box.left, 3), round(-box.bottom, 3)]
        assert size == [round(box.width(), 3), round(box.height(), 3)]


def block_abstract(built, name):
    """The flat layout of a block and its LEF shapes as {(PIN name or OBS, LEF layer): Region}."""
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    shapes, owner, layer = defaultdict(kdb.Region), None, None
    for words in (line.split() for line in (built / "lef" / f"{name}.lef").read_text().splitlines()):
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            x0, y0, x1, y1 = (round(float(word) / layout.dbu) for word in words[1:5])
            shapes[owner, layer].insert(kdb.Box(x0, y0, x1, y1))
    return layout, shapes


def test_block_lef_covers_every_metal_shape(built):
    kit = load_kit(built.name)
    for name, _, _ in ARRAYS:
        layout, shapes = block_abstract(built, name)
        top = layout.top_cells()[0]
        for role in ROUTING:
            layer = kit.lef_layers[role]
            metal = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers[role])))
            cover = sum((region for (_, on), region in shapes.items() if on == layer), kdb.Region())
            bare = metal - cover
            assert bare.is_empty(), f"{name}: {layer} at {bare.bbox()} is under no PIN or OBS"


def drawn_metal(layout, kit, role):
    top = layout.top_cells()[0]
    return kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers[role]))).merged()


def pins_on(kit, shapes, roles):
    layers = {kit.lef_layers[role] for role in roles}
    return {owner: region for (owner, on), region in shapes.items() if on in layers and owner != "OBS"}


def test_block_obstruction_fills_the_outline_and_keeps_off_the_pins(built):
    kit = load_kit(built.name)
    for name, _, _ in ARRAYS:
        layout, shapes = block_abstract(built, name)
        top = layout.top_cells()[0]
        for index, role in enumerate(ROUTING):
            if drawn_metal(layout, kit, role).is_empty():
                continue
            layer, space = kit.lef_layers[role], kit.rules[f"{role}_space"]
            pins = list(pins_on(kit, shapes, [role]).values())
            lower = list(pins_on(kit, shapes, ROUTING[:index]).values())
            obstruction = shapes["OBS", layer]
            for region in pins:
                assert (obstruction & region).is_empty(), f"{name}: an OBS on {layer} overlaps a PIN"
            cleared = sum((region.sized(space) for region in pins + lower), kdb.Region())
            open_area = kdb.Region(top.bbox()) - obstruction - cleared
            assert open_area.is_empty(), f"{name}: {layer} at {open_area.bbox()} is neither obstructed nor beside a pin"


def test_block_obstruction_leaves_a_via_landing_on_every_pin(built):
    kit = load_kit(built.name)
    for name, _, _ in ARRAYS:
        layout, shapes = block_abstract(built, name)
        for index, role in enumerate(ROUTING):
            for upper in ROUTING[index + 1:]:
                layer, space, width = kit.lef_layers[upper], kit.rules[f"{upper}_space"], kit.rules[f"{upper}_width"]
                metal = drawn_metal(layout, kit, upper)
                wires = metal - sum(pins_on(kit, shapes, [upper]).values(), kdb.Region())
                obstruction = shapes["OBS", layer]
                for pin, region in pins_on(kit, shapes, [role]).items():
                    window = region.sized(space)
                    blocked = (window - metal) & obstruction
                    assert blocked.is_empty(), f"{name}: OBS on {layer} at {blocked.bbox()} lies over {pin} where no metal is"
                    stray = (window & wires) ^ (window & obstruction)
                    assert stray.is_empty(), f"{name}: OBS on {layer} at {stray.bbox()} over {pin} is not the block's own wire"

                    # centres of a least-width pad that keeps its spacing to the block's wires
                    centres = region - metal.sized(space + width // 2)
                    assert not centres.is_empty(), f"{name}: {pin} has no room on {layer} for a pad of least width"


def test_largest_block_abstract_stays_small(built):
    assert (built / "lef" / "sram8t_array_16x16.lef").stat().st_size < 50_000


def test_schematic_follows_the_sizes(built):
    kit = load_kit(built.name)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    text = (built / "spice" / "sram8t_cell.spice").read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 8
    pul = next(d for d in devices if d[0] == "XPUL")
    unit = kit.spice.get("unit", "")
    assert pul[1:6] == ["Q", "QB", "VDD", "VDD", kit.mos["pfet"].model]
    assert pul[6:] == [f"w={sizes['pu'].w / 1000:g}{unit}", f"l={sizes['pu'].l / 1000:g}{unit}"]
    assert not [d for d in devices if any(p.startswith("m=") for p in d)]


def test_bitcell_labels_its_storage_nodes(built):
    kit = load_kit(built.name)
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "sram8t_cell.gds"))
    top = layout.top_cells()[0]
    labels = {s.text.string for s in top.shapes(layout.layer(*kit.labels["h"])).each() if s.is_text()}
    assert {"Q", "QB", "WWL", "RWL", "VDD", "VSS"} <= labels


def test_git_tracks_no_build_output():
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True, capture_output=True, text=True).stdout.split()
    assert files, "git lists no tracked files"
    # planted layouts too are written by their generators in tests/cases/ at test time
    assert not [f for f in files if f.startswith("build/") or f.endswith(BUILD_OUTPUT)]


def test_every_vertex_lies_on_the_manufacturing_grid(built):
    # the guard ring's contacts once fell off the grid when the row height changed
    kit = load_kit(built.name)
    for gds in sorted((built / "gds").glob("*.gds")):
        layout = kdb.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        for index in layout.layer_indexes():
            for shape in kdb.Region(top.begin_shapes_rec(index)).each():
                off = [(p.x, p.y) for p in shape.each_point_hull() if p.x % kit.grid_nm or p.y % kit.grid_nm]
                assert not off, f"{gds.name} layer {layout.get_info(index)}: {off[:3]} off the {kit.grid_nm} nm grid"
