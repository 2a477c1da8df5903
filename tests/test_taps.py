import subprocess
import sys

import pytest

from cases.plant_taps import plant
from conftest import ROOT
from frieze_tile.checks.taps import classify, latchup, main
from frieze_tile.checks.ties import read_layout
from frieze_tile.kits import KITS, load_kit

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The planted layouts, written once for this module."""
    return plant(tmp_path_factory.mktemp("taps"))


def check(capsys, cases, kit, *names):
    code = main(["--kit", kit, *(name if name.startswith("--") else str(cases / name) for name in names)])
    out = capsys.readouterr()
    return code, out.out.splitlines(), out.err


@pytest.mark.parametrize("kit", KITS)
def test_clean_array_passes(capsys, cases, kit):
    code, lines, _ = check(capsys, cases, kit, f"{kit}_array.gds")
    assert code == 0
    assert lines == [f"taps: 1 layout keeps every diffusion within {load_kit(kit).latchup_um:.2f} um of a tap "
                     "of its well, with dummies on all four sides"]


@pytest.mark.parametrize("kit", KITS)
def test_diffusion_just_inside_the_distance_passes(capsys, cases, kit):
    code, lines, _ = check(capsys, cases, kit, f"{kit}_reach_inside.gds")
    assert code == 0, lines


@pytest.mark.parametrize("kit", KITS)
def test_diffusion_just_past_the_distance_is_reported(capsys, cases, kit):
    limit = load_kit(kit).latchup_um
    code, lines, _ = check(capsys, cases, kit, f"{kit}_reach_past.gds")
    path = cases / f"{kit}_reach_past.gds"

    # the planted diffusions end 0.05 um past the distance from the right edge of their tap at x = 0.7 um
    far = 0.7 + limit + 0.05
    assert code == 1
    assert lines == [
        f"taps: {path}: p-diffusion at ({far - 0.4:.3f}, -4.900)-({far:.3f}, -4.100) um "
        f"lies {limit + 0.05:.2f} um from an n-tap of its well (limit {limit:.2f} um)",
        f"taps: {path}: n-diffusion at ({far - 0.4:.3f}, {-9.9 - 2 * limit:.3f})-({far:.3f}, {-9.1 - 2 * limit:.3f}) um "
        f"lies {limit + 0.05:.2f} um from a p-tap (limit {limit:.2f} um)",
    ]


@pytest.mark.parametrize("kit", KITS)
def test_n_tap_of_another_well_does_not_count(capsys, cases, kit):
    code, lines, _ = check(capsys, cases, kit, f"{kit}_other_well.gds")
    assert code == 1
    assert lines == [f"taps: {cases / f'{kit}_other_well.gds'}: p-diffusion at (3.700, -4.900)-(5.000, -4.100) um "
                     "has no n-tap of its well"]


@pytest.mark.parametrize("side, place", [
    ("left", "x = 3.000 um, y from 3.000 to 9.000 um"),
    ("right", "x = 12.000 um, y from 3.000 to 9.000 um"),
    ("bottom", "y = 3.000 um, x from 3.000 to 7.000, 8.000 to 12.000 um"),
    ("top", "y = 9.000 um, x from 3.000 to 7.000, 8.000 to 12.000 um"),
])
def test_missing_dummies_are_reported_by_side(capsys, cases, side, place):
    name = f"sky130A_no_{side}_dummies.gds"
    code, lines, _ = check(capsys, cases, "sky130A", name)
    assert code == 1
    assert lines == [f"taps: {cases / name}: dummy edge missing on the {side} side at {place}"]


def test_vcg_cells_count_as_live_cells_and_dummies(capsys, cases):
    code, lines, _ = check(capsys, cases, "sky130A", "sky130A_vcg_array.gds")
    assert code == 0, lines

    # the through dummies alone stand right of the live rows
    name = "sky130A_vcg_no_right_dummies.gds"
    code, lines, _ = check(capsys, cases, "sky130A", name)
    assert code == 1
    assert lines == [f"taps: {cases / name}: dummy edge missing on the right side at x = 12.000 um, "
                     "y from 3.000 to 9.000 um"]


def test_inputs_it_cannot_judge_stop_the_check(capsys, cases):
    # a layout without live cells is no array, and a clean file beside a bad one never passes
    for names in (["sky130A_no_live_cell.gds"], ["garbled.gds"], ["sky130A_array.gds", "missing.gds"]):
        code, _, err = check(capsys, cases, "sky130A", *names)
        assert code == 2, names
        assert names[-1] in err
    code, _, err = check(capsys, cases, "nokit", "sky130A_array.gds")
    assert code == 2 and "nokit" in err

    # read with the other kit's layers the array holds no diffusion at all
    code, _, err = check(capsys, cases, "sky130A", "ihp-sg13g2_array.gds")
    assert code == 2 and "no diffusion" in err


# periphery blocks, which have no live cells and no dummies

@pytest.mark.parametrize("kit", KITS)
def test_periphery_block_just_inside_the_distance_passes(capsys, cases, kit):
    code, lines, _ = check(capsys, cases, kit, "--periphery", f"{kit}_block_inside.gds")
    assert code == 0
    assert lines == [f"taps: 1 layout keeps every diffusion within {load_kit(kit).latchup_um:.2f} um of a tap "
                     "of its well"]


@pytest.mark.parametrize("kit", KITS)
def test_periphery_block_just_past_the_distance_is_reported(capsys, cases, kit):
    limit = load_kit(kit).latchup_um
    code, lines, _ = check(capsys, cases, kit, "--periphery", f"{kit}_block_past.gds")
    path = cases / f"{kit}_block_past.gds"
    far = 0.7 + limit + 0.05
    assert code == 1
    assert lines == [
        f"taps: {path}: p-diffusion at ({far - 0.4:.3f}, -4.900)-({far:.3f}, -4.100) um "
        f"lies {limit + 0.05:.2f} um from an n-tap of its well (limit {limit:.2f} um)",
        f"taps: {path}: n-diffusion at ({far - 0.4:.3f}, {-9.9 - 2 * limit:.3f})-({far:.3f}, {-9.1 - 2 * limit:.3f}) um "
        f"lies {limit + 0.05:.2f} um from a p-tap (limit {limit:.2f} um)",
    ]


def test_periphery_mode_refuses_arrays_and_empty_blocks(capsys, cases):
    # an array judged as a block would lose its dummy check, even where its dummies are missing
    for name, words in (("sky130A_array.gds", "places live cells"), ("sky130A_no_top_dummies.gds", "places live cells"),
                        ("sky130A_empty_block.gds", "no diffusion"), ("garbled.gds", "garbled.gds")):
        code, lines, err = check(capsys, cases, "sky130A", "--periphery", name)
        assert code == 2, name
        assert words in err and not lines, name


def test_built_decoders_pass_as_periphery_blocks(built):
    kit = built.name
    names = ("sram8t_predecode_2x4", "sram8t_predecode_3x8", "sram8t_rowdec_16", "sram8t_rowdec_32")
    assert main(["--kit", kit, "--periphery", *(str(built / "gds" / f"{name}.gds") for name in names)]) == 0
    # without the flag a decoder is no array, which the check cannot judge
    assert main(["--kit", kit, str(built / "gds" / "sram8t_rowdec_32.gds")]) == 2


def test_command_exit_codes(cases):
    def run(*args):
        return subprocess.run([sys.executable, "-m", "frieze_tile.checks.taps", *map(str, args)],
                              cwd=ROOT, capture_output=True, text=True).returncode

    assert run("--kit", "sky130A", cases / "sky130A_array.gds") == 0
    assert run("--kit", "sky130A", cases / "sky130A_no_top_dummies.gds") == 1
    assert run("--kit", "sky130A", cases / "missing.gds") == 2
    assert run("--kit", "sky130A") == 2


def test_built_tile_sorts_its_taps_and_passes(built):
    kit = load_kit(built.name)
    path = built / "gds" / "sram8t_tile.gds"
    layout, top = read_layout(path)
    found = classify(layout, top, kit)
    assert (found.ntap.count(), found.ptap.count()) == (1, 1)
    assert not found.pdiff.is_empty() and not found.ndiff.is_empty()
    assert latchup(path, layout, top, kit) == []
