import subprocess
import sys

import pytest

from cases import plant_ties
from conftest import ROOT
from frieze_tile.checks import CheckError
from frieze_tile.checks.ties import judge, ties
from frieze_tile.kits import load_kit

KIT = load_kit("sky130A")


def check(*paths, kit):
    return subprocess.run([sys.executable, "-m", "frieze_tile.checks.ties", "--kit", kit, *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def test_tap_strip_ties_each_well_to_its_supply(built):
    kit = load_kit(built.name)
    found = ties(built / "gds" / "sram8t_tap.gds", kit)
    assert sorted((t.kind, t.net) for t in found) == [("ntap", "VDD"), ("ptap", "VSS")]
    assert judge(built / "gds" / "sram8t_tap.gds", kit) == []


def test_benched_cells_hold_a_tap_of_each_well(built):
    kit = load_kit(built.name)
    # every cell that a bench simulates must tie its own wells, so no extracted body floats
    for name in ("sram8t_tile",):
        kinds = {t.kind for t in ties(built / "gds" / f"{name}.gds", kit)}
        assert kinds == {"ntap", "ptap"}, name
        assert judge(built / "gds" / f"{name}.gds", kit) == []


def test_untapped_cell_is_reported(built):
    kit = load_kit(built.name)
    problems = judge(built / "gds" / "sram8t_cell.gds", kit)
    assert any("no ntap to VDD" in p for p in problems)
    assert any("no ptap to VSS" in p for p in problems)


def test_uncontacted_ntap_is_reported(built, tmp_path):
    kit = load_kit(built.name)
    dst = tmp_path / "open.gds"
    plant_ties.without_ntap_contacts(kit, built / "gds" / "sram8t_tap.gds", dst)
    problems = judge(dst, kit)
    assert len(problems) == 1 and "ntap at" in problems[0] and "not VDD" in problems[0]


def test_shorted_supplies_are_reported(built, tmp_path):
    kit = load_kit(built.name)
    dst = tmp_path / "short.gds"
    plant_ties.supplies_shorted(kit, built / "gds" / "sram8t_tap.gds", dst)
    problems = judge(dst, kit)
    assert len(problems) == 2
    assert all("not VDD" in p or "not VSS" in p for p in problems)


def test_missing_ptap_is_reported(built, tmp_path):
    kit = load_kit(built.name)
    dst = tmp_path / "noptap.gds"
    plant_ties.without_ptap(kit, built / "gds" / "sram8t_tap.gds", dst)
    assert judge(dst, kit) == [f"{dst}: no ptap to VSS"]


def test_command_exit_codes(built, tmp_path):
    kit = load_kit(built.name)
    good = built / "gds" / "sram8t_tile.gds"
    bad = tmp_path / "noptap.gds"
    plant_ties.without_ptap(kit, built / "gds" / "sram8t_tap.gds", bad)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    assert check(good, kit=kit.name).returncode == 0
    result = check(good, bad, kit=kit.name)
    assert result.returncode == 1 and "no ptap to VSS" in result.stdout
    assert check(good, tmp_path / "missing.gds", kit=kit.name).returncode == 2
    assert check(garbled, kit=kit.name).returncode == 2
    assert check(good, kit="nokit").returncode == 2


def test_missing_and_garbled_inputs_raise(tmp_path):
    with pytest.raises(CheckError):
        judge(tmp_path / "missing.gds", KIT)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("GDS? no")
    with pytest.raises(CheckError):
        judge(garbled, KIT)
