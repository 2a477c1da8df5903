"""The precharge cell of both kits: its fingers, its threshold implant and the sizes that fit it."""
import re

import klayout.db as kdb
import pytest

from conftest import run_build
from frieze_tile.build import build
from frieze_tile.errors import InputError
from frieze_tile.kits import KITS, load_kit
from frieze_tile.sizes import default_sizes_file, load_sizes


def read_top(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def merged(layout, top, spec):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def gates(kit, path):
    layout, top = read_top(path)
    return merged(layout, top, kit.layers["diff"]) & merged(layout, top, kit.layers["poly"])


def drawn_layers(path):
    layout, top = read_top(path)
    return {(layout.get_info(i).layer, layout.get_info(i).datatype) for i in layout.layer_indexes()
            if not top.bbox_per_layer(i).empty()}


def test_precharge_schematic_follows_the_pre_size(built):
    kit = load_kit(built.name)
    pre = load_sizes(default_sizes_file(kit.name), kit)["pre"]
    unit = kit.spice.get("unit", "")
    text = (built / "spice" / "sram8t_precharge.spice").read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [d[0] for d in devices] == [f"XPRE{i}" for i in range(pre.fingers)]
    for d in devices:
        assert d[1:6] == ["RBL", "PRE_N", "VDD", "VDD", kit.mos["pre"].model]
        assert d[6:] == [f"w={pre.w / 1000:g}{unit}", f"l={pre.l / 1000:g}{unit}"]


def test_precharge_layout_follows_the_pre_size(built):
    kit = load_kit(built.name)
    pre = load_sizes(default_sizes_file(kit.name), kit)["pre"]
    found = gates(kit, built / "gds" / "sram8t_precharge.gds")
    assert sorted((g.bbox().width(), g.bbox().height()) for g in found.each()) == [(pre.l, pre.w)] * pre.fingers


def test_precharge_threshold_implant_covers_every_gate(built):
    kit = load_kit(built.name)
    role = kit.mos["pre"].threshold
    path = built / "gds" / "sram8t_precharge.gds"
    added = drawn_layers(path) - drawn_layers(built / "gds" / "sram8t_cell.gds")
    if kit.name == "ihp-sg13g2":
        assert role is None
        assert added == set()
        return
    assert role == "lvt"
    assert added == {kit.layers["lvt"]}
    layout, top = read_top(path)
    implant = merged(layout, top, kit.layers["lvt"])
    found = gates(kit, path)
    assert found.count() == load_sizes(default_sizes_file(kit.name), kit)["pre"].fingers
    assert (found.sized(kit.rules["lvt_gate_enclosure"]) - implant).is_empty()


def sizes_with_pre(tmp_path, kit_name, w, l, fingers):
    """The kit's sizes file with its [pre] section, the last one, replaced."""
    text = default_sizes_file(kit_name).read_text()
    text = text[:text.index("[pre]")] + f"[pre]\nw_um = {w:g}\nl_um = {l:g}\nfingers = {fingers}\n"
    path = tmp_path / f"sizes_{w:g}_{l:g}_{fingers}.toml"
    path.write_text(text)
    return path


def build_precharge(tmp_path, kit_name, w, l, fingers):
    sizes = sizes_with_pre(tmp_path, kit_name, w, l, fingers)
    out = tmp_path / f"out_{w:g}_{l:g}_{fingers}"
    build(kit_name, sizes_file=sizes, out=out, only="sram8t_precharge")
    return out / kit_name / "gds" / "sram8t_precharge.gds"


@pytest.mark.parametrize("kit_name", KITS)
def test_build_stops_on_fingers_that_do_not_fit(tmp_path, kit_name):
    kit = load_kit(kit_name)
    pre = load_sizes(default_sizes_file(kit_name), kit)["pre"]
    w, l = pre.w / 1000, pre.l / 1000
    out = tmp_path / "out"
    sizes = sizes_with_pre(tmp_path, kit_name, w, l, 40)
    result = run_build("--kit", kit_name, "--out", str(out), "--sizes", str(sizes))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert f"[pre] of 40 fingers of w = {w:g} um and l = {l:g} um does not fit the" in lines[0]
    assert not out.exists()

    # the count that the message names fits, and one more does not
    most = int(re.search(r"at most (\d+) such fingers fit its width", lines[0]).group(1))
    assert pre.fingers <= most < 40
    assert gates(kit, build_precharge(tmp_path, kit_name, w, l, most)).count() == most
    with pytest.raises(InputError, match=rf"\[pre\] of {most + 1} fingers .* at most {most} such fingers"):
        build_precharge(tmp_path, kit_name, w, l, most + 1)


@pytest.mark.parametrize("kit_name", KITS)
def test_build_stops_on_fingers_too_wide_for_the_cell(tmp_path, kit_name):
    kit = load_kit(kit_name)
    pre = load_sizes(default_sizes_file(kit_name), kit)["pre"]
    l = pre.l / 1000
    with pytest.raises(InputError, match="fingers at most .* um wide fit its height") as err:
        build_precharge(tmp_path, kit_name, 5.0, l, pre.fingers)
    widest = float(re.search(r"fingers at most ([0-9.]+) um wide", str(err.value)).group(1))
    assert widest >= pre.w / 1000

    # the widest finger that the message names is drawn whole, inside the implant where the kit has one
    path = build_precharge(tmp_path, kit_name, widest, l, pre.fingers)
    found = gates(kit, path)
    assert {g.bbox().height() for g in found.each()} == {round(widest * 1000)}
    role = kit.mos["pre"].threshold
    if role is not None:
        layout, top = read_top(path)
        implant = merged(layout, top, kit.layers[role])
        assert (found.sized(kit.rules[f"{role}_gate_enclosure"]) - implant).is_empty()
    wider = widest + kit.size_grid_nm / 1000
    with pytest.raises(InputError, match=rf"w = {wider:g} um .* fingers at most {widest:g} um wide"):
        build_precharge(tmp_path, kit_name, wider, l, pre.fingers)
