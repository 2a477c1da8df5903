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


def test_a_corner_that_fails_is_printed_and_fails_the_command_while_the_others_are_kept(tmp_path, monkeypatch, capsys):
    from frieze_tile.sim import SimulationError

    def bench(run):
        if run.corner == "ff_125":
            raise SimulationError("singular matrix")
        return vcg_access.vcg_access.Figures({"time_ns": 2.0})

    monkeypatch.setattr(vcg_access, "ROOT", tmp_path)
    monkeypatch.setattr(vcg_access, "extract", lambda kit_name, folder: folder / "array.spice")
    monkeypatch.setattr(vcg_access.vcg_access, "vcg_access", bench)
    assert vcg_access.main(["--kit", "ihp-sg13g2", "--corners", "tt_27,ff_125", "--run", "test"]) == 1
    out = capsys.readouterr().out
    assert "| ff_125 | not measured: singular matrix |" in out and "| tt_27 | 2 |" in out
    kept = vcg_access.kept(tmp_path / "build" / "studies" / "vcg_access" / "test" / "ihp-sg13g2" / "results.csv")
    assert kept == {"tt_27": {"time_ns": 2.0}}
