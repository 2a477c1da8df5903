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
