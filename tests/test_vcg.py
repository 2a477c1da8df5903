"""The cells of the read port with a virtual cell ground: the VCG cell, the foot driver and the VCG tile."""

import re

import klayout.db as kdb
import pytest

from cases.foot_sizes import with_foot
from conftest import run_build
from frieze_tile.build import VCG_BLOCKS, VCG_ROW_CELLS, VCG_SITE, build
from frieze_tile.cell import CELL_PORTS, DUMMY_PORTS, VCG_CELL_PORTS
from frieze_tile.errors import InputError
from frieze_tile.floorplan import floorplan
from frieze_tile.kits import load_kit
from frieze_tile.primitives.foot import PORTS as FOOT_PORTS
from frieze_tile.sizes import default_sizes_file, load_sizes
from test_dummy import label_points, read_top, wiring_nets
from test_precharge import gates

FOOT_TABLE = "nfet = {{ w_um = {nw}, l_um = {nl}, fingers = {nf} }}\npfet = {{ w_um = {pw}, l_um = {pl}, fingers = {pf} }}"


def foot_table(nw="2.0", nl="0.15", nf="20", pw="1.5", pl="0.35", pf="2"):
    return FOOT_TABLE.format(nw=nw, nl=nl, nf=nf, pw=pw, pl=pl, pf=pf)


def devices(path):
    """Every device line of a schematic as (name, drain, gate, source, w, l), and its port list."""
    lines = path.read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt")).split()
    found = []
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            sizes = dict(word.split("=") for word in words[6:])
            found.append((words[0], *words[1:4], sizes["w"], sizes["l"]))
    return header[2:], found


def test_every_vcg_cell_has_layout_schematic_and_row_lef(built):
    for name in VCG_ROW_CELLS + VCG_BLOCKS:
        assert (built / "gds" / f"{name}.gds").is_file()
        assert (built / "spice" / f"{name}.spice").is_file()
        lef = built / "lef" / f"{name}.lef"
        assert lef.is_file() == (name in VCG_ROW_CELLS)
        if lef.is_file():
            assert f"SITE {VCG_SITE} ;" in lef.read_text()
    kit = load_kit(built.name)
    height = floorplan(kit, load_sizes(default_sizes_file(kit.name), kit), rgnd=True).height
    assert f"SIZE 0.005 BY {height / 1000:g} ;" in (built / "lef" / f"{VCG_SITE}.lef").read_text()


def test_release_one_floorplan_has_no_rgnd(built):
    kit = load_kit(built.name)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    assert floorplan(kit, sizes).rgnd is None
    assert floorplan(kit, sizes) == floorplan(kit, sizes, rgnd=False)


def test_rgnd_lies_between_the_bitline_pads_and_the_q_track(built):
    kit = load_kit(built.name)
    r = kit.rules
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    plain, vcg = floorplan(kit, sizes), floorplan(kit, sizes, rgnd=True)
    low, high = vcg.rgnd
    assert high - low >= vcg.track_width
    assert low - (vcg.bitline_pad_y + vcg.bitline_pad[1] // 2) >= r["h_space"]
    assert vcg.tracks["Q"] - vcg.track_width // 2 - high == r["h_space"]
    # every track and band moves up by the same step, or not at all
    step = vcg.tracks["Q"] - plain.tracks["Q"]
    assert all(vcg.tracks[name] - plain.tracks[name] == step for name in plain.tracks)
    assert vcg.height - plain.height == step


def test_vcg_cell_schematic_puts_the_read_stack_on_rgnd(built):
    ports, found = devices(built / "spice" / "sram8t_vcg_cell.spice")
    assert ports == list(VCG_CELL_PORTS)
    assert [port for port in ports if port != "RGND"] == list(CELL_PORTS)
    by_name = {name: terminals for name, *terminals in found}
    assert len(by_name) == 8
    assert by_name["XRDG"][:3] == ["RDN", "QB", "RGND"]
    assert [name for name, terminals in by_name.items() if "RGND" in terminals[:3]] == ["XRDG"]


def test_vcg_cell_rgnd_is_a_row_track_of_its_own(built):
    kit = load_kit(built.name)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    low, high = floorplan(kit, sizes, rgnd=True).rgnd
    path = built / "gds" / "sram8t_vcg_cell.gds"
    layout, top = read_top(path)
    width = top.bbox().width()
    h = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers["h"]))).merged()
    track = kdb.Region(kdb.Box(0, low, width, high))
    assert (track - h).is_empty()

    points = label_points(path, kit)
    x, y = points["RGND"]
    assert low <= y <= high
    probe = wiring_nets(path, kit)
    assert len({probe(points[net]) for net in ("RGND", "VSS", "VDD", "RWL", "WWL", "Q", "QB")}) == 7


def test_vcg_dummy_ties_rgnd_to_vss(built):
    ports, found = devices(built / "spice" / "sram8t_vcg_dummy.spice")
    assert ports == list(DUMMY_PORTS)
    assert not {net for _, *terminals in found for net in terminals[:3]} & {"RGND", "QB", "WWL", "RWL"}
    kit = load_kit(built.name)
    layout, top = read_top(built / "gds" / "sram8t_vcg_dummy.gds")
    h = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers["h"]))).merged()
    # no h shape of the dummy but its rails meets a side
    sides = kdb.Region(kdb.Box(0, 0, 1, top.bbox().top)) + kdb.Region(kdb.Box(top.bbox().right - 1, 0,
                                                                               top.bbox().right, top.bbox().top))
    assert h.interacting(sides).count() == 2


def test_foot_schematic_repeats_each_finger(built):
    kit = load_kit(built.name)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    fn, fp = sizes["fn"], sizes["fp"]
    text = (built / "spice" / "sram8t_foot.spice").read_text()
    assert not re.search(r"\bm\s*=", text)
    ports, found = devices(built / "spice" / "sram8t_foot.spice")
    assert ports == list(FOOT_PORTS)
    unit = kit.spice.get("unit", "")
    nfets = [d for d in found if d[0].startswith("XFN")]
    pfets = [d for d in found if d[0].startswith("XFP")]
    assert len(nfets) == fn.fingers and len(pfets) == fp.fingers
    assert len(found) == fn.fingers + fp.fingers
    assert {d[1:] for d in nfets} == {("RGND", "RWL", "VSS", f"{fn.w / 1000:g}{unit}", f"{fn.l / 1000:g}{unit}")}
    assert {d[1:] for d in pfets} == {("RGND", "RWL", "VDD", f"{fp.w / 1000:g}{unit}", f"{fp.l / 1000:g}{unit}")}
    models = {line.split()[0][:3]: line.split()[5] for line in text.splitlines() if line.startswith("X")}
    assert models == {"XFN": kit.mos["foot_n"].model, "XFP": kit.mos["foot_p"].model}


def test_foot_draws_one_gate_for_each_finger(built):
    kit = load_kit(built.name)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    path = built / "gds" / "sram8t_foot.gds"
    found = gates(kit, path)
    assert found.count() == sizes["fn"].fingers + sizes["fp"].fingers
    layout, top = read_top(path)
    well = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers["well"]))).merged()
    assert found.not_interacting(well).count() == sizes["fn"].fingers
    assert (found & well).count() == sizes["fp"].fingers
    # FN's fingers share one diffusion
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers["diff"]))).merged()
    assert diff.interacting(found.not_interacting(well)).count() == 1


def test_foot_abuts_the_cell_on_its_row_tracks(built):
    kit = load_kit(built.name)
    cell = label_points(built / "gds" / "sram8t_vcg_cell.gds", kit)
    foot = label_points(built / "gds" / "sram8t_foot.gds", kit)
    for net in ("RWL", "RGND", "VDD", "VSS"):
        assert cell[net][1] == foot[net][1], net
    heights = []
    for name in ("sram8t_vcg_cell", "sram8t_foot", "sram8t_vcg_tap"):
        layout, top = read_top(built / "gds" / f"{name}.gds")
        heights.append(top.bbox().height())
    assert len(set(heights)) == 1


def test_vcg_tile_has_the_cell_ports_and_both_devices(built):
    kit = load_kit(built.name)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    ports, found = devices(built / "spice" / "sram8t_vcg_tile.spice")
    assert ports == list(VCG_CELL_PORTS)
    assert len(found) == 8 + sizes["fn"].fingers + sizes["fp"].fingers
    probe = wiring_nets(built / "gds" / "sram8t_vcg_tile.gds", kit)
    points = label_points(built / "gds" / "sram8t_vcg_tile.gds", kit)
    assert len({probe(points[net]) for net in ("RGND", "RWL", "VSS", "VDD")}) == 4


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_designs_file_holds_the_foot(kit_name):
    kit = load_kit(kit_name)
    sizes = load_sizes(default_sizes_file(kit_name), kit)
    assert sizes["fn"].fingers > 1 and sizes["fp"].fingers >= 1


def test_sizes_without_foot_build_release_one_only(tmp_path):
    path = with_foot("sky130A", tmp_path, None)
    sizes = load_sizes(path, load_kit("sky130A"))
    assert "fn" not in sizes.devices
    build("sky130A", sizes_file=path, out=tmp_path / "out", only="sram8t_cell")
    assert (tmp_path / "out" / "sky130A" / "gds" / "sram8t_cell.gds").is_file()
    with pytest.raises(InputError, match=r"has no \[foot\] section"):
        build("sky130A", sizes_file=path, out=tmp_path / "vcg", only="sram8t_foot")
    assert not (tmp_path / "vcg").exists()


@pytest.mark.parametrize("table, message", [
    (foot_table(nf="0"), "foot.nfet.fingers must be an integer of 1 or more"),
    (foot_table(pf='"2"'), "foot.pfet.fingers must be an integer of 1 or more"),
    (foot_table(nw='"wide"'), "foot.nfet.w_um must be a number"),
    (foot_table(nw="0.41"), "foot.nfet.w_um = 0.41 um is below the sky130A minimum"),
    (foot_table(pl="0.345"), "foot.pfet.l_um = 0.345 um is below the sky130A minimum"),
    (foot_table(nw="2.002"), "off the 5 nm sizing grid"),
    ("nfet = { w_um = 2.0, l_um = 0.15 }\npfet = { w_um = 1.5, l_um = 0.35, fingers = 2 }",
     "foot.nfet must hold exactly w_um, l_um and fingers"),
    ("nfet = { w_um = 2.0, l_um = 0.15, fingers = 20, m = 2 }\npfet = { w_um = 1.5, l_um = 0.35, fingers = 2 }",
     "foot.nfet must hold exactly w_um, l_um and fingers"),
    ("nfet = { w_um = 2.0, l_um = 0.15, fingers = 20 }", r"section \[foot\] must hold exactly the tables nfet and pfet"),
    ("nfet = 2.0\npfet = 1.5", "foot.nfet must hold exactly"),
])
def test_foot_sizes_garbled_or_missing(tmp_path, table, message):
    with pytest.raises(InputError, match=message):
        load_sizes(with_foot("sky130A", tmp_path, table), load_kit("sky130A"))


@pytest.mark.parametrize("kit_name, table, message", [
    ("sky130A", foot_table(nw="3.0"), "foot.nfet.w_um = 3 um is wider than the"),
    ("ihp-sg13g2", foot_table(nw="0.9", nl="0.13", pw="1.5", pl="0.13"), "foot.pfet.w_um = 1.5 um is wider than the"),
])
def test_cli_foot_that_does_not_fit_writes_nothing(tmp_path, kit_name, table, message):
    out = tmp_path / "out"
    result = run_build("--kit", kit_name, "--out", str(out), "--sizes", str(with_foot(kit_name, tmp_path, table)))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert not out.exists()


def test_foot_fingers_follow_the_sizes(tmp_path):
    path = with_foot("sky130A", tmp_path, foot_table(nf="7", pf="3"))
    build("sky130A", sizes_file=path, out=tmp_path / "out", only="sram8t_foot")
    kit = load_kit("sky130A")
    assert gates(kit, tmp_path / "out" / "sky130A" / "gds" / "sram8t_foot.gds").count() == 10
    _, found = devices(tmp_path / "out" / "sky130A" / "spice" / "sram8t_foot.spice")
    assert len(found) == 10
