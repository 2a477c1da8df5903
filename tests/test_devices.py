"""Device templates of both kits: the shapes the floorplan relies on, read back from the layout."""
import klayout.db as kdb
import pytest

from frieze_tile import devices
from frieze_tile.kits import load_kit
from frieze_tile.errors import InputError
from frieze_tile.layout import Library


def region(lib, role, name):
    cell = lib.layout.cell(name)
    return kdb.Region(cell.begin_shapes_rec(lib.role(role))).merged()


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_two_gate_stack(kit_name):
    lib = Library(load_kit(kit_name))
    g = devices.mos(lib, "nfet", 400, (130 if kit_name == "ihp-sg13g2" else 150,) * 2, (True, False, True))
    assert len(g.gates) == 2
    assert g.height == devices.diff_height(lib.kit.rules, 400) == 400
    diff = region(lib, "diff", g.name)
    assert diff.count() == 1
    assert diff.bbox().left == 0 and diff.bbox().bottom == 0 and diff.bbox().width() == g.width
    assert region(lib, "poly", g.name).count() == 2


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_precharge_template_is_a_pfet_of_its_own(kit_name):
    lib = Library(load_kit(kit_name))
    kit = lib.kit
    w, l = kit.mos["pre"].min_w_nm, kit.mos["pre"].min_l_nm
    pre = devices.mos(lib, "pre", w, (l,) * 2, (True,) * 3)
    pfet = devices.mos(lib, "pfet", w, (l,) * 2, (True,) * 3)
    assert pre.name != pfet.name
    assert (pre.gates, pre.columns, pre.height, pre.width) == (pfet.gates, pfet.columns, pfet.height, pfet.width)
    for role in ("diff", "poly", "diff_cut", "local", "pimp"):
        assert (region(lib, role, pre.name) ^ region(lib, role, pfet.name)).is_empty()
    role = kit.mos["pre"].threshold
    if role is None:
        assert pre.threshold is None
        return
    implant = region(lib, role, pre.name)
    gates = region(lib, "diff", pre.name) & region(lib, "poly", pre.name)
    assert gates.count() == 2
    assert (gates.sized(kit.rules[f"{role}_gate_enclosure"]) - implant).is_empty()
    assert region(lib, role, pfet.name).is_empty()


def test_small_threshold_implant_meets_width_and_area():
    kit = load_kit("sky130A")
    x0, y0, x1, y1 = devices.threshold_box(kit, "pre", 10, 10)
    assert min(x1 - x0, y1 - y0) >= kit.rules["lvt_width"]
    assert (x1 - x0) * (y1 - y0) >= kit.rules["lvt_min_area"]
    assert devices.threshold_box(kit, "pfet", 10, 10) is None


def test_unknown_device_kind():
    lib = Library(load_kit("sky130A"))
    with pytest.raises(ValueError, match="use one of nfet, pfet, pre"):
        devices.mos(lib, "lvtpfet", 420, (350,), (True, True))


def test_pcell_narrow_device_grows_its_contacted_ends():
    # sg13g2: a 0.15 um finger holds a 0.16 um cut with 0.07 um of diffusion round it
    lib = Library(load_kit("ihp-sg13g2"))
    g = devices.mos(lib, "pfet", 150, (260,), (True, True))
    assert g.height == 160 + 2 * 70
    assert len(g.columns) == 2
    assert region(lib, "pimp", g.name).count() == 1


def test_pcell_needs_the_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    from frieze_tile.devices import pcell
    monkeypatch.setattr(pcell, "_loaded", set())
    lib = Library(load_kit("ihp-sg13g2"))
    with pytest.raises(InputError, match="PDK_ROOT is not set"):
        devices.mos(lib, "nfet", 400, (130,), (True, True))


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_ties(kit_name):
    lib = Library(load_kit(kit_name))
    for kind in ("ntap", "ptap"):
        t = devices.tie(lib, kind, lib.kit.rules["tap_width"], 1000)
        x0, y0, x1, y1 = t.column
        assert t.diffusion[0] <= x0 < x1 <= t.diffusion[2]
    with pytest.raises(ValueError, match="ntap or ptap"):
        devices.tie(lib, "nwell", 500, 1000)


def test_pcell_builds_side_by_side(tmp_path):
    # signoff builds its faults in parallel, and the kit's PCell library writes temporary
    # modules under fixed names; before each process got a temporary folder of its own,
    # about one build in eight failed here
    import subprocess
    import sys

    from conftest import ROOT
    runs = [subprocess.Popen([sys.executable, "-m", "frieze_tile", "build", "--kit", "ihp-sg13g2",
                              "--out", str(tmp_path / str(i)), "--cells", "sram8t_rstack"],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for i in range(8)]
    outputs = [run.communicate()[0] for run in runs]
    assert [run.returncode for run in runs] == [0] * 8, "\n".join(outputs)
