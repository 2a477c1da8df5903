import subprocess

import klayout.db as kdb

from conftest import ROOT
from frieze_tile.build import BLOCKS, ROW_CELLS
from frieze_tile.kits import load_kit
from frieze_tile.sizes import default_sizes_file, load_sizes

BUILD_OUTPUT = (".gds", ".gds2", ".oas", ".spef", ".def", ".raw", ".log", ".ext", ".sim", ".mag")


def test_every_cell_has_layout_schematic_and_row_lef(built):
    for name in ROW_CELLS + BLOCKS:
        assert (built / "gds" / f"{name}.gds").is_file()
        assert (built / "spice" / f"{name}.spice").is_file()
        assert (built / "lef" / f"{name}.lef").is_file() == (name in ROW_CELLS)
    assert "SITE sram8t_site" in (built / "lef" / "sram8t_site.lef").read_text()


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
