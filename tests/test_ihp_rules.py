import os
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

from cases.plant_ihp_rules import KIT, SIDES, VARIANTS, plant, wide_cases
from conftest import ROOT
from frieze_tile.build import ARRAYS, BLOCKS
from frieze_tile.checks.ihp_rules import NAMES, gap, main, violations
from frieze_tile.checks.taps import box_um

WIDE = [(role, entry, side, variant) for role, entry in wide_cases() for side in SIDES for variant in VARIANTS]
DECK_TABLES = ("latchup", "metal1", "metaln", "topmetal2")
# places that the check reports and the deck does not
PART_WITHIN = "the deck flags an N+ area only where no part of it lies within the distance"
BOTH_WIDE = ("the deck measures metal against its own wide part with shielding, so an edge of the wide part "
             "that coincides with its metal edge hides the pair when both lines are wide")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ihp_rules")
    return folder, plant(folder)


def check(capsys, folder, *names, kit="ihp-sg13g2"):
    code = main(["--kit", kit, *(str(folder / name) for name in names)])
    out = capsys.readouterr()
    return code, out.out.splitlines(), out.err


def um(value):
    return value * KIT.dbu_um


def wide_line(path, role, entry, case):
    return (f"ihp_rules: {path}: {case.rule}: {NAMES[role]} space {um(case.measure):.3f} um over "
            f"{um(max(case.box.width(), case.box.height())):.3f} um at {box_um(case.box, KIT.dbu_um)} beside a line "
            f"wider than {entry['width'] / 1000:.2f} um (limit {entry['space'] / 1000:.2f} um)")


@pytest.mark.parametrize("role, entry, side, variant", WIDE,
                         ids=[f"{entry['layers'][role]}-{side}-{variant}" for role, entry, side, variant in WIDE])
def test_space_beside_a_wide_line(capsys, cases, role, entry, side, variant):
    # past puts space, run and width one step past their thresholds, and every other variant holds one on it
    folder, planted = cases
    name = f"{entry['layers'][role]}_{side}_{variant}.gds"
    code, lines, _ = check(capsys, folder, name)
    if variant != "past":
        assert code == 0, lines
        return
    assert code == 1
    assert lines == [wide_line(folder / name, role, entry, planted[name])]


@pytest.mark.parametrize("role, entry", wide_cases(), ids=[e["layers"][r] for r, e in wide_cases()])
def test_two_wide_lines_are_reported_once(capsys, cases, role, entry):
    folder, planted = cases
    name = f"{entry['layers'][role]}_both_wide.gds"
    code, lines, _ = check(capsys, folder, name)
    assert code == 1
    assert lines == [wide_line(folder / name, role, entry, planted[name])]


def test_top_metal_under_the_inductor_is_no_wide_line(capsys, cases):
    folder, _ = cases
    code, lines, _ = check(capsys, folder, "TM2.bR_inductor.gds")
    assert code == 0, lines


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("variant", ["inside", "past", "beyond"])
def test_nplus_distance_to_a_substrate_tie(capsys, cases, side, variant):
    folder, planted = cases
    name = f"LU.b_{side}_{variant}.gds"
    code, lines, _ = check(capsys, folder, name)
    if variant == "inside":
        assert code == 0, lines
        return
    case = planted[name]
    assert code == 1
    assert lines == [f"ihp_rules: {folder / name}: LU.b: N+ area at {box_um(case.box, KIT.dbu_um)} lies "
                     f"{um(case.measure):.3f} um from a substrate tie (limit {KIT.latchup_um:.2f} um)"]


def test_every_part_of_an_nplus_area_counts(capsys, cases):
    folder, planted = cases
    case = planted["LU.b_strip.gds"]
    code, lines, _ = check(capsys, folder, "LU.b_strip.gds")
    assert code == 1
    assert lines == [f"ihp_rules: {folder / 'LU.b_strip.gds'}: LU.b: N+ area at {box_um(case.box, KIT.dbu_um)} lies "
                     f"{um(case.measure):.3f} um from a substrate tie (limit {KIT.latchup_um:.2f} um)"]


def test_p_activ_in_the_well_is_no_substrate_tie(capsys, cases):
    folder, planted = cases
    case = planted["LU.b_tie_in_well.gds"]
    code, lines, _ = check(capsys, folder, "LU.b_tie_in_well.gds")
    assert code == 1
    assert lines == [f"ihp_rules: {folder / 'LU.b_tie_in_well.gds'}: LU.b: N+ area at "
                     f"{box_um(case.box, KIT.dbu_um)} has no substrate tie"]


def test_activ_in_the_well_or_under_a_block_is_not_judged(capsys, cases):
    folder, _ = cases
    code, lines, _ = check(capsys, folder, "LU.b_not_judged.gds")
    assert code == 0, lines


def test_inputs_it_cannot_judge_stop_the_check(capsys, cases):
    folder, _ = cases
    # a clean layout beside a bad one never passes
    for names in (["missing.gds"], ["garbled.gds"], ["two_tops.gds"], ["nothing_to_judge.gds"],
                  ["LU.b_right_inside.gds", "missing.gds"], ["LU.b_right_past.gds", "garbled.gds"]):
        code, lines, err = check(capsys, folder, *names)
        assert code == 2, names
        assert names[-1] in err
        assert not any("keep" in line for line in lines)
    for kit in ("nokit", "sky130A"):
        code, lines, err = check(capsys, folder, "LU.b_right_inside.gds", kit=kit)
        assert code == 2 and kit in err and lines == []


def test_command_exit_codes(cases):
    folder, _ = cases

    def run(*args):
        return subprocess.run([sys.executable, "-m", "frieze_tile.checks.ihp_rules", *map(str, args)],
                              cwd=ROOT, capture_output=True, text=True).returncode

    assert run("--kit", "ihp-sg13g2", folder / "M2.e_right_space_inside.gds") == 0
    assert run("--kit", "ihp-sg13g2", folder / "M2.e_right_past.gds") == 1
    assert run("--kit", "ihp-sg13g2", folder / "missing.gds") == 2
    assert run("--kit", "nokit", folder / "M2.e_right_space_inside.gds") == 2
    assert run("--kit", "ihp-sg13g2") == 2


@pytest.mark.parametrize("built", ["ihp-sg13g2"], indirect=True)
def test_every_built_block_passes(capsys, built):
    names = [f"{name}.gds" for name in BLOCKS + tuple(name for name, _, _ in ARRAYS)]
    code, lines, err = check(capsys, built / "gds", *names)
    assert code == 0, lines + [err]
    assert lines[0].startswith(f"ihp_rules: {len(names)} layouts keep LU.b and M1.e")


def deck_places(path, run_dir):
    """Rule names and places that the kit's deck flags on one layout, of the rules this check measures."""
    drc = Path(os.environ["PDK_ROOT"]) / KIT.name / "libs.tech" / "klayout" / "tech" / "drc"
    command = [sys.executable, str(drc / "run_drc.py"), f"--path={path}", f"--run_dir={run_dir}",
               "--mp=1", "--density_thr=1", *(f"--table={table}" for table in DECK_TABLES)]
    result = subprocess.run(command, capture_output=True, text=True)
    reports = list(Path(run_dir).glob("*.lyrdb"))
    if len(reports) != 1:
        # a failure rather than an assertion, so that no listed miss is counted as expected on it
        pytest.fail(f"the kit's deck wrote {len(reports)} reports:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    rules = {rule for _, entry in wide_cases() for rule in entry["layers"].values()} | {"LU.b"}
    database = rdb.ReportDatabase("")
    database.load(str(reports[0]))
    places = set()
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        if rule not in rules:
            continue
        for value in item.each_value():
            if value.is_edge_pair():
                box, _ = gap(value.edge_pair().to_itype(KIT.dbu_um))
            else:
                box = value.polygon().to_itype(KIT.dbu_um).bbox()
            places.add((rule, box.to_s()))
    return places


DECK_CASES = ([f"{entry['layers'][role]}_right_past.gds" for role, entry in wide_cases()]
              + ["LU.b_right_beyond.gds", "LU.b_above_beyond.gds", "M2.e_right_space_inside.gds",
                 "LU.b_right_inside.gds"]
              + [pytest.param(name, marks=pytest.mark.xfail(
                  strict=True, raises=AssertionError, reason=PART_WITHIN))
                 for name in ("LU.b_right_past.gds", "LU.b_strip.gds")]
              + [pytest.param(f"{rule}_both_wide.gds", marks=pytest.mark.xfail(
                  strict=True, raises=AssertionError, reason=BOTH_WIDE))
                 for rule in ("M1.e", "M1.f", "M2.e", "M2.f", "TM2.bR")])


@pytest.mark.parametrize("name", DECK_CASES)
def test_the_kit_deck_flags_the_same_places(cases, tmp_path, name):
    folder, _ = cases
    ours = {(v.rule, v.box.to_s()) for v in violations(folder / name, KIT)}
    assert deck_places(folder / name, tmp_path / "deck") == ours
