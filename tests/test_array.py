import re

import klayout.db as kdb
import pytest

from conftest import run_build
from frieze_tile.array import DUMMY, LIVE, TAP
from frieze_tile.build import ARRAYS, build
from frieze_tile.kits import load_kit
from frieze_tile.netlist import array_ports


@pytest.fixture(scope="module", params=["sky130A", "ihp-sg13g2"])
def plans(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"arrays-{request.param}")
    names = ",".join(name for name, _, _ in ARRAYS)
    return load_kit(request.param), build(request.param, out=out, only=names), out / request.param


def test_tap_pitch_lies_between_d_and_2d(plans):
    kit, built, _ = plans
    limit = kit.latchup_um * 1000
    p = built["sram8t_array_16x16"]
    taps = [x for kind, x, _ in p.columns if kind == TAP]
    pitches = {b - a for a, b in zip(taps, taps[1:])}
    assert all(limit < pitch <= 2 * limit for pitch in pitches)
    assert p.tap_distance <= limit


def test_one_more_cell_per_segment_would_pass_the_latch_up_distance(plans):
    kit, built, _ = plans
    p = built["sram8t_array_16x16"]
    assert p.tap_distance <= kit.latchup_um * 1000 < p.next_distance


@pytest.mark.parametrize("name, rows, cols", ARRAYS)
def test_columns_are_framed_by_taps_and_dummies(plans, name, rows, cols):
    _, built, _ = plans
    p = built[name]
    kinds = [kind for kind, _, _ in p.columns]
    assert kinds[0] == kinds[-1] == TAP
    cells = [kind for kind in kinds if kind != TAP]
    assert cells == [DUMMY] + [LIVE] * cols + [DUMMY]
    assert [i for kind, _, i in p.columns if kind == LIVE] == list(range(cols))
    assert not any(a == b == TAP for a, b in zip(kinds, kinds[1:]))
    assert [k for k, _ in p.row_kinds] == [DUMMY] + [LIVE] * rows + [DUMMY, "precharge"]


@pytest.mark.parametrize("name, rows, cols", ARRAYS)
def test_schematic_holds_every_cell(plans, name, rows, cols):
    _, _, out = plans
    text = (out / "spice" / f"{name}.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    assert header.split()[2:] == array_ports(rows, cols)
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("X") and line.split()[-1].startswith("sram8t_")]
    assert instances.count("sram8t_cell") == rows * cols
    assert instances.count("sram8t_dummy") == 2 * (cols + 2) + 2 * rows
    assert instances.count("sram8t_precharge") == cols + 2
    assert not re.search(r"\bm=", text)


@pytest.mark.parametrize("name, rows, cols", ARRAYS)
def test_layout_labels_every_port(plans, name, rows, cols):
    kit, _, out = plans
    layout = kdb.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    top = layout.top_cells()
    assert len(top) == 1
    labels = set()
    for role in ("local", "h", "v"):
        labels |= {s.text.string for s in top[0].shapes(layout.layer(*kit.labels[role])).each() if s.is_text()}
    assert labels == set(array_ports(rows, cols))
    children = {layout.cell(i).name for i in top[0].each_child_cell()}
    assert children == {"sram8t_cell", "sram8t_dummy", "sram8t_precharge", "sram8t_tap"}


def test_odd_rows_and_columns_build(tmp_path):
    result = run_build("--kit", "sky130A", "--rows", "9", "--cols", "11", "--out", str(tmp_path),
                       "--cells", "sram8t_array_9x11")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "sky130A" / "gds" / "sram8t_array_9x11.gds").is_file()
