import pytest

from frieze_tile.benches.dynamic import Figures
from frieze_tile.sim import SimulationError
from frieze_tile.studies import vcg_access, vcg_precharge


def test_an_unknown_corner_fails_before_anything_runs(capsys):
    assert vcg_precharge.main(["--kit", "sky130A", "--corners", "tt_27,xx_99", "--run", "test"]) == 1
    assert "xx_99" in capsys.readouterr().err


def test_an_unknown_kit_fails():
    assert vcg_precharge.main(["--kit", "nokit", "--corners", "tt_27", "--run", "test"]) == 1


def test_a_stored_value_other_than_0_or_1_is_refused():
    with pytest.raises(SystemExit):
        vcg_precharge.main(["--kit", "sky130A", "--corners", "tt_27", "--run", "test", "--stored", "2"])


@pytest.fixture
def planted(tmp_path, monkeypatch):
    """The study with a bench that fails at ff_125, a column short at ss_m40 and passes elsewhere."""
    seen = []

    def bench(run, stored):
        seen.append((run.corner, stored))
        if run.corner == "ff_125":
            raise SimulationError("singular matrix")
        if run.corner == "ss_m40":
            return Figures({"time_c0_ns": 3.0}, notes=["column 1: RBL was not within 10 mV of the supply"])
        return Figures({"time_ns": 2.0, "slowest_column": 8, "time_c0_ns": 1.5, "time_c8_ns": 2.0})

    monkeypatch.setattr(vcg_precharge, "ROOT", tmp_path)
    monkeypatch.setattr(vcg_precharge, "extract", lambda kit_name, folder: folder / "array.spice")
    monkeypatch.setattr(vcg_precharge.vcg_precharge, "precharge_array", bench)
    return tmp_path / "build" / "studies" / "vcg_precharge" / "test" / "ihp-sg13g2" / "results.csv", seen


def test_a_corner_that_fails_is_printed_and_fails_the_command_while_the_others_are_kept(planted, capsys):
    results, seen = planted
    assert vcg_precharge.main(["--kit", "ihp-sg13g2", "--corners", "tt_27,ff_125,ss_m40", "--run", "test"]) == 1
    captured = capsys.readouterr()
    assert "| ff_125 | not measured: singular matrix |" in captured.out
    assert "| tt_27 | 2 | 8 | 1.5 |" in captured.out
    assert "| ss_m40 | not met | not met | 3 |" in captured.out
    assert "ss_m40: column 1: RBL was not within 10 mV" in captured.err
    kept = vcg_access.kept(results)
    assert set(kept) == {"tt_27", "ss_m40"} and kept["tt_27"]["time_ns"] == 2.0 and kept["tt_27"]["seconds"] >= 0
    assert all(stored == 1 for _, stored in seen)


def test_a_kept_corner_is_not_run_again(planted):
    results, seen = planted
    vcg_precharge.main(["--kit", "ihp-sg13g2", "--corners", "tt_27", "--run", "test", "--stored", "0"])
    assert vcg_precharge.main(["--kit", "ihp-sg13g2", "--corners", "tt_27", "--run", "test", "--stored", "0"]) == 0
    assert seen == [("tt_27", 0)]
