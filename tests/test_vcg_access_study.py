from pathlib import Path

import pytest

from frieze_tile.errors import InputError
from frieze_tile.studies import vcg_access

CASES = Path(__file__).parent / "cases" / "vcg_access"


def test_kept_results_are_read_back():
    found = vcg_access.kept(CASES / "results_ok.csv")
    assert found == {"tt_27": {"time_ns": 1.881, "rbl_before_rwl_mv": 805.7}}


def test_a_run_that_has_not_started_has_kept_nothing(tmp_path):
    assert vcg_access.kept(tmp_path / "results.csv") == {}


@pytest.mark.parametrize("name, words", [("results_garbled.csv", "line 2"), ("results_header.csv", "header")])
def test_a_garbled_results_file_fails(name, words):
    with pytest.raises(InputError, match=words):
        vcg_access.kept(CASES / name)


def test_kept_figures_round_trip(tmp_path):
    path = tmp_path / "results.csv"
    vcg_access.keep(path, "ss_m40", {"time_ns": 2.5, "swing_mv": 800.0})
    vcg_access.keep(path, "ff_125", {"time_ns": 1.0})
    assert vcg_access.kept(path) == {"ss_m40": {"time_ns": 2.5, "swing_mv": 800.0}, "ff_125": {"time_ns": 1.0}}


def test_an_unknown_corner_fails_before_anything_runs(capsys):
    assert vcg_access.main(["--kit", "sky130A", "--corners", "tt_27,xx_99", "--run", "test"]) == 1
    assert "xx_99" in capsys.readouterr().err


def test_an_unknown_kit_fails(capsys):
    assert vcg_access.main(["--kit", "nokit", "--corners", "tt_27", "--run", "test"]) == 1
