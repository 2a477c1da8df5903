from pathlib import Path

import numpy as np
import pytest

from frieze_tile.benches import vcg_access
from frieze_tile.errors import InputError
from frieze_tile.kits import load_kit
from frieze_tile.measure import MeasureError
from frieze_tile.studies import vcg_access_second as second

CASES = Path(__file__).parent / "cases" / "vcg_access"


def test_the_figures_of_the_row_of_zeros_are_read():
    found = second.bench_figures(CASES / "results_row0.csv", "tt_27")
    assert found["time_ns"] == 1.881 and found["row0_most_rgnd_mv"] == 2.7
    assert found["row0_most_slowest_column"] == 7 and isinstance(found["row0_most_slowest_column"], int)


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        second.bench_figures(tmp_path / "results.csv", "tt_27")


def test_a_corner_that_the_run_did_not_finish_fails():
    with pytest.raises(InputError, match="no figures of ss_m40"):
        second.bench_figures(CASES / "results_row0.csv", "ss_m40")


def test_a_missing_foot_drop_fails():
    with pytest.raises(InputError, match="row0_most_rgnd_mv"):
        second.bench_figures(CASES / "results_ok.csv", "tt_27")


@pytest.mark.parametrize("name, words", [("results_garbled.csv", "line 2"), ("results_header.csv", "header")])
def test_a_garbled_results_file_fails(name, words):
    with pytest.raises(InputError, match=words):
        second.bench_figures(CASES / name, "tt_27")


def test_a_column_outside_the_array_fails():
    with pytest.raises(InputError, match="column 16"):
        second.bench_figures(CASES / "results_column.csv", "tt_27")


def test_an_access_time_set_by_the_other_pattern_fails():
    with pytest.raises(InputError, match="not that of the row of zeros"):
        second.bench_figures(CASES / "results_alternate.csv", "tt_27")


def test_half_the_edge_is_added():
    assert second.second_time_ns(1.8, 0.2) == pytest.approx(1.9)


@pytest.mark.parametrize("bench_ns, within", [(2.49, True), (2.51, False), (1.51, True), (1.49, False)])
def test_the_tolerance_is_a_quarter_of_the_second_method_in_either_sense(bench_ns, within):
    assert second.agrees(bench_ns, 2.0) is within


@pytest.mark.parametrize("bench_ns, second_ns", [(4.0, 2.0), (2.0, 4.0)])
def test_a_factor_of_2_fails_in_either_sense(bench_ns, second_ns):
    assert not second.agrees(bench_ns, second_ns)


@pytest.mark.parametrize("bench_ns, second_ns", [(0.0, 2.0), (2.0, -1.0), (float("nan"), 2.0)])
def test_a_time_that_is_not_positive_fails(bench_ns, second_ns):
    with pytest.raises(MeasureError):
        second.agrees(bench_ns, second_ns)


class CaughtRun:
    """A run whose kit and supply are real and whose decks are never simulated."""

    def __init__(self, kit_name, supply):
        self.kit = load_kit(kit_name)
        self.supply = supply


def test_the_charge_time_holds_rgnd_and_lets_the_other_rbls_follow(monkeypatch):
    caught = {}

    def curves(run, name, circuit, node, low, high, nodeset="", **kwargs):
        caught.update(name=name, circuit=circuit, node=node, nodeset=nodeset)
        volts = np.linspace(low, high, 5)
        # 20 fF discharged by 10 uA
        return (volts, np.full(5, -10e-6)), (volts, np.full(5, 20e-15))

    monkeypatch.setattr(vcg_access, "charge_curves", curves)
    found = vcg_access.read_charge_time(CaughtRun("ihp-sg13g2", 0.8), 7, 0.0027)
    assert found["time_ns"] == pytest.approx(20e-15 * (0.8 - 0.05) / 10e-6 * 1e9)
    assert found["cap_ff"] == pytest.approx(20.0) and found["current_ua"] == pytest.approx(10.0)
    lines = caught["circuit"].splitlines()
    assert caught["node"] == "rbl7" and "vrgnd rgnd0 0 0.0027" in lines
    assert sum(line.startswith("erbl") and line.endswith(" rbl7 0 1") for line in lines) == 15
    assert not any(line.startswith("erbl7 ") for line in lines)
    assert "vrwl rwl 0 {supply}" in lines and "vpre pre_n 0 {supply}" in lines
    assert ".options rshunt=1e15" in lines
    assert caught["nodeset"].count("=0 ") == 256 and "v(xdut.qb_r15_c16)=0.8" in caught["nodeset"]


def test_a_current_that_stops_before_the_criterion_fails(monkeypatch):
    def curves(run, name, circuit, node, low, high, nodeset="", **kwargs):
        volts = np.linspace(low, high, 5)
        return (volts, np.array([-1e-6, 0.0, -5e-6, -8e-6, -10e-6])), (volts, np.full(5, 20e-15))

    monkeypatch.setattr(vcg_access, "charge_curves", curves)
    with pytest.raises(MeasureError, match="no current"):
        vcg_access.read_charge_time(CaughtRun("ihp-sg13g2", 0.8), 3, 0.0)


def planted_run(root, results):
    folder = root / "build" / "studies" / "vcg_access" / "planted" / "ihp-sg13g2"
    (folder / "tt_27").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "tt_27" / "header.spice").write_text("* header\n")
    (folder / "netlists" / f"{vcg_access.ARRAY}.spice").write_text("* netlist\n")
    (folder / "results.csv").write_text((CASES / results).read_text())
    return folder


# half the edge (0.1 ns) is added, so the bench's 1.881 ns agrees with C dV / I from 1.405 to 2.408 ns
@pytest.mark.parametrize("charge_ns, code", [(1.41, 0), (1.40, 1), (2.40, 0), (2.42, 1)])
def test_the_command_passes_within_the_tolerance_only(tmp_path, monkeypatch, capsys, charge_ns, code):
    planted_run(tmp_path, "results_row0.csv")
    monkeypatch.setattr(second, "ROOT", tmp_path)
    monkeypatch.setattr(vcg_access, "read_charge_time",
                        lambda run, column, rgnd_v: {"time_ns": charge_ns, "cap_ff": 20.0, "current_ua": 10.0})
    assert second.main(["--kit", "ihp-sg13g2", "--corner", "tt_27", "--run", "planted"]) == code
    out = capsys.readouterr().out
    assert "| access bench, time_ns (ns) | 1.881 |" in out


def test_the_drop_and_column_of_the_bench_are_used(tmp_path, monkeypatch):
    planted_run(tmp_path, "results_row0.csv")
    monkeypatch.setattr(second, "ROOT", tmp_path)
    used = {}

    def charge(run, column, rgnd_v):
        used.update(column=column, rgnd_v=rgnd_v, netlist=run.netlist)
        return {"time_ns": 1.8, "cap_ff": 20.0, "current_ua": 10.0}

    monkeypatch.setattr(vcg_access, "read_charge_time", charge)
    assert second.main(["--kit", "ihp-sg13g2", "--corner", "tt_27", "--run", "planted"]) == 0
    assert used["column"] == 7 and used["rgnd_v"] == pytest.approx(0.0027)
    assert used["netlist"].endswith(f"planted/ihp-sg13g2/netlists/{vcg_access.ARRAY}.spice")


def test_a_run_without_its_netlist_fails(tmp_path, monkeypatch, capsys):
    folder = planted_run(tmp_path, "results_row0.csv")
    (folder / "netlists" / f"{vcg_access.ARRAY}.spice").unlink()
    monkeypatch.setattr(second, "ROOT", tmp_path)
    assert second.main(["--kit", "ihp-sg13g2", "--corner", "tt_27", "--run", "planted"]) == 1
    assert "missing" in capsys.readouterr().err


def test_a_run_that_does_not_exist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(second, "ROOT", tmp_path)
    assert second.main(["--kit", "ihp-sg13g2", "--corner", "tt_27", "--run", "none"]) == 1
    assert "run the VCG access study first" in capsys.readouterr().err


@pytest.mark.parametrize("kit, corner", [("nokit", "tt_27"), ("ihp-sg13g2", "xx_99")])
def test_an_unknown_kit_or_corner_fails(kit, corner):
    assert second.main(["--kit", kit, "--corner", corner, "--run", "planted"]) == 1
