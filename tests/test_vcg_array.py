"""The 16x16 VCG array: a foot driver at the end of every row, reached across the through dummy."""

import klayout.db as kdb
import pytest

from frieze_tile.array import DUMMY, FOOT, LIVE, TAP
from frieze_tile.build import VCG_ARRAYS, VCG_PRECHARGE, build, vcg_precharge_name
from frieze_tile.cell import THROUGH_PORTS
from frieze_tile.errors import InputError
from frieze_tile.checks.taps import main as taps_main
from frieze_tile.floorplan import floorplan
from frieze_tile.kits import load_kit
from frieze_tile.netlist import array_ports
from frieze_tile.sizes import default_sizes_file, load_sizes
from test_dummy import read_top, wiring_nets
from test_vcg import devices

NAME, ROWS, COLS = VCG_ARRAYS[0]


@pytest.fixture(scope="module", params=["sky130A", "ihp-sg13g2"])
def vcg_array(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"vcg-array-{request.param}")
    only = f"{NAME},sram8t_vcg_dummy_through,sram8t_precharge"
    built = build(request.param, out=out, only=only)
    return load_kit(request.param), built[NAME], out / request.param


def placements(layout, top, name):
    """Lower left corners of every instance of cell name, in the array's coordinates."""
    cell = layout.cell(name)
    return [inst.bbox().p1 for inst in top.each_inst() if inst.cell_index == cell.cell_index()]


def test_plan_ends_every_row_with_a_foot_beyond_the_last_tap_strip(vcg_array):
    _, p, _ = vcg_array
    kinds = [kind for kind, _, _ in p.columns]
    assert kinds[-2:] == [TAP, FOOT]
    assert [kind for kind in kinds if kind not in (TAP, FOOT)] == [DUMMY] + [LIVE] * COLS + [DUMMY]
    assert kinds.count(FOOT) == 1
    assert p.foot_x() == p.columns[-1][1]


def test_layout_has_one_foot_per_live_row(vcg_array):
    _, p, out = vcg_array
    layout, top = read_top(out / "gds" / f"{NAME}.gds")
    feet = placements(layout, top, "sram8t_foot")
    assert sorted(point.y for point in feet) == [p.row_y(k) for k in range(1, ROWS + 1)]
    assert {point.x for point in feet} == {p.foot_x()}
    through = placements(layout, top, "sram8t_vcg_dummy_through")
    last_dummy = [x for kind, x, _ in p.columns if kind == DUMMY][-1]
    assert sorted(point.y for point in through) == [p.row_y(k) for k in range(1, ROWS + 1)]
    assert {point.x for point in through} == {last_dummy}


def test_precharge_cell_matches_the_row_height(vcg_array):
    kit, _, out = vcg_array
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    layout, top = read_top(out / "gds" / f"{NAME}.gds")
    children = {layout.cell(i).name for i in top.each_child_cell()}
    pre = vcg_precharge_name(kit, sizes)
    assert children == {"sram8t_vcg_cell", "sram8t_vcg_dummy", "sram8t_vcg_dummy_through", "sram8t_vcg_tap",
                        "sram8t_foot", pre}
    # sky130A keeps release 1's row height and its precharge cell, ihp-sg13g2 needs a higher one
    assert pre == {"sky130A": "sram8t_precharge", "ihp-sg13g2": VCG_PRECHARGE}[kit.name]
    heights = {layout.cell(name).bbox().height() for name in ("sram8t_vcg_cell", pre)}
    assert len(heights) == 1


def test_the_precharge_cell_is_release_one_s_where_the_row_height_is(vcg_array):
    kit, _, out = vcg_array
    if kit.name != "sky130A":
        # the VCG row of ihp-sg13g2 is higher, so its own precharge cell is drawn
        assert vcg_precharge_name(kit, load_sizes(default_sizes_file(kit.name), kit)) == VCG_PRECHARGE
        return
    layout, top = read_top(out / "gds" / f"{NAME}.gds")
    own, own_top = read_top(out / "gds" / "sram8t_precharge.gds")
    inside = layout.cell("sram8t_precharge")
    for role, spec in kit.layers.items():
        if layout.find_layer(*spec) is None:
            continue
        drawn = kdb.Region(inside.begin_shapes_rec(layout.find_layer(*spec)))
        alone = kdb.Region(own_top.begin_shapes_rec(own.layer(*spec)))
        assert (drawn ^ alone).is_empty(), role


def test_schematic_has_rgnd_ports_and_a_foot_on_each(vcg_array):
    _, _, out = vcg_array
    text = (out / "spice" / f"{NAME}.spice").read_text()
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith(f".subckt {NAME} "))
    ports = header.split()[2:]
    assert ports == array_ports(ROWS, COLS, rgnd=True)
    assert [port for port in ports if port.startswith("RGND")] == [f"RGND[{r}]" for r in reversed(range(ROWS))]
    instances = [line.split() for line in lines if line.startswith("X") and line.split()[-1].startswith("sram8t_")]
    names = [words[-1] for words in instances]
    assert names.count("sram8t_vcg_cell") == ROWS * COLS
    assert names.count("sram8t_foot") == ROWS
    assert names.count("sram8t_vcg_dummy_through") == ROWS
    assert names.count("sram8t_vcg_dummy") == 2 * (COLS + 2) + ROWS
    feet = {words[0]: words[1:-1] for words in instances if words[-1] == "sram8t_foot"}
    assert feet == {f"XFOOT_R{r}": [f"RWL[{r}]", f"RGND[{r}]", "VDD", "VSS"] for r in range(ROWS)}
    for words in instances:
        if words[-1] == "sram8t_vcg_cell":
            row = words[0].split("_")[1][1:]
            assert words[1:4] == [f"WWL[{row}]", f"RWL[{row}]", f"RGND[{row}]"]


def test_through_dummy_keeps_its_read_stack_off(vcg_array):
    _, _, out = vcg_array
    ports, found = devices(out / "spice" / "sram8t_vcg_dummy_through.spice")
    assert ports == list(THROUGH_PORTS)
    by_name = {name: terminals[:3] for name, *terminals in found}
    assert by_name["XRDG"] == ["RDN", "VSS", "RGND"]
    assert by_name["XRDA"] == ["RBL", "RWL", "RDN"]
    assert by_name["XAXL"][1] == by_name["XAXR"][1] == "VSS"


def test_rgnd_of_each_row_reaches_its_foot_and_no_other_row(vcg_array):
    kit, p, out = vcg_array
    path = out / "gds" / f"{NAME}.gds"
    layout, top = read_top(path)
    labels = {s.text.string: (s.text.x, s.text.y) for s in top.shapes(layout.layer(*kit.labels["h"])).each()
              if s.is_text()}
    probe = wiring_nets(path, kit)
    fp = floorplan(kit, load_sizes(default_sizes_file(kit.name), kit), rgnd=True)
    nets = {}
    for k in range(1, ROWS + 1):
        row = k - 1
        y0, y1 = p.span_y(k, *fp.rgnd)
        at_foot = probe((p.foot_x() + 100, (y0 + y1) // 2))
        assert probe(labels[f"RGND[{row}]"]) == at_foot, row
        assert probe(labels[f"RWL[{row}]"]) == probe((p.foot_x() + 100, p.track_y(k, fp.tracks["RWL"]))), row
        assert at_foot != probe((p.foot_x() + 100, p.track_y(k, fp.height - fp.rail // 2))), row
        nets[row] = at_foot
    assert len(set(nets.values())) == ROWS
    assert probe((p.columns[1][1] + 100, fp.rail // 2)) not in nets.values()


def test_vss_straps_at_the_feet_join_every_vss_rail(vcg_array):
    kit, p, out = vcg_array
    path = out / "gds" / f"{NAME}.gds"
    layout, top = read_top(path)
    labels = {s.text.string: (s.text.x, s.text.y) for s in top.shapes(layout.layer(*kit.labels["v"])).each()
              if s.is_text()}
    x, _ = labels["VSS"]
    assert p.foot_x() < x < p.width

    # traced through the metals only, so that the guard ring's local layer joins nothing
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {role: l2n.make_layer(layout.layer(*kit.layers[role]), role) for role in ("h", "h_cut", "v")}
    for role in layers:
        l2n.connect(layers[role])
    l2n.connect(layers["h"], layers["h_cut"])
    l2n.connect(layers["h_cut"], layers["v"])
    l2n.extract_netlist()
    fp = floorplan(kit, load_sizes(default_sizes_file(kit.name), kit), rgnd=True)

    def net(point):
        found = l2n.probe_net(layers["h"], kdb.DPoint(point[0] * layout.dbu, point[1] * layout.dbu))
        assert found is not None, point
        return found.cluster_id

    bottom = net((x, fp.rail // 2))
    for b in range(2, len(p.row_kinds), 2):
        assert net((x, b * fp.height)) == bottom, b
    assert net((x, fp.height)) != bottom


def test_lef_names_the_rgnd_pins_as_outputs(vcg_array):
    _, _, out = vcg_array
    text = (out / "lef" / f"{NAME}.lef").read_text()
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == array_ports(ROWS, COLS, rgnd=True)
    block = text.split("  PIN RGND[0]\n")[1]
    assert block.splitlines()[0].strip() == "DIRECTION OUTPUT ;"


def test_taps_check_knows_the_vcg_cells(vcg_array, tmp_path, capsys):
    kit, _, out = vcg_array
    path = out / "gds" / f"{NAME}.gds"
    assert taps_main(["--kit", kit.name, str(path)]) == 0

    # without the through dummies the live rows have no dummy on their right
    _, p, _ = vcg_array
    last_live = [x for kind, x, _ in p.columns if kind == LIVE][-1]
    x_um = (last_live + p.cell_width) / 1000
    y0, y1 = p.row_y(1) / 1000, p.row_y(ROWS + 1) / 1000
    layout, top = read_top(path)
    layout.delete_cell(layout.cell("sram8t_vcg_dummy_through").cell_index())
    cut = tmp_path / f"{kit.name}_no_through.gds"
    layout.write(str(cut))
    capsys.readouterr()
    assert taps_main(["--kit", kit.name, str(cut)]) == 1
    # on sky130A the wells of the live cells beside the gap also lose their way to the strip's n-taps
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if "dummy edge" in line] == [
        f"taps: {cut}: dummy edge missing on the right side at x = {x_um:.3f} um, y from {y0:.3f} to {y1:.3f} um"]


def test_sky130_has_no_vcg_precharge_cell_to_build(tmp_path):
    with pytest.raises(InputError, match="sky130A draws no sram8t_vcg_precharge"):
        build("sky130A", out=tmp_path / "out", only="sram8t_vcg_precharge")
    assert not (tmp_path / "out").exists()
    build("ihp-sg13g2", out=tmp_path / "out", only="sram8t_vcg_precharge")
    assert (tmp_path / "out" / "ihp-sg13g2" / "lef" / "sram8t_vcg_precharge.lef").is_file()
