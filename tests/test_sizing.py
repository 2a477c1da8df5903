import math

import pytest

from frieze_tile import sizing
from frieze_tile.kits import KITS, load_kit
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError

LIMITS = {"hold_snm": (100.0, ("tt", "fs")), "write_margin": (80.0, ("tt", "fs"))}


def margins(hold, write, hold_fs=None, write_fs=None):
    """Figures of one candidate at two corners, where fs repeats tt unless given."""
    return {"tt": {"hold_snm": hold, "write_margin": write},
            "fs": {"hold_snm": hold if hold_fs is None else hold_fs,
                   "write_margin": write if write_fs is None else write_fs}}


def test_the_worse_corner_bounds_a_row_in_either_order():
    for low, high in (("tt", "fs"), ("fs", "tt")):
        table = {low: {"hold_snm": 150.0, "write_margin": 120.0}, high: {"hold_snm": 300.0, "write_margin": 200.0}}
        found = sizing.relative_margins(table, LIMITS)
        assert found["hold_snm"] == (low, 150.0, 0.5)
        assert found["write_margin"] == (low, 120.0, 0.5)


def test_the_smaller_relative_margin_is_the_score():
    # hold 200 mV is 1.0 above its limit, write 120 mV only 0.5
    assert sizing.score(margins(200.0, 120.0), LIMITS) == pytest.approx(0.5)
    assert sizing.score(margins(130.0, 240.0), LIMITS) == pytest.approx(0.3)


def test_the_larger_score_wins_in_either_order():
    write_bound = margins(400.0, 120.0, write_fs=100.0)
    hold_bound = margins(160.0, 300.0)
    for order in (("a", "b"), ("b", "a")):
        tables = {name: {"a": write_bound, "b": hold_bound}[name] for name in order}
        assert sizing.choose(tables, LIMITS, {"a": 1.0, "b": 1.0}) == "b"


def test_a_candidate_just_inside_the_limit_beats_a_smaller_one_just_past_it():
    tables = {"past": margins(300.0, 79.9), "inside": margins(300.0, 80.1)}
    assert sizing.choose(tables, LIMITS, {"past": 0.5, "inside": 1.0}) == "inside"
    with pytest.raises(MeasureError, match="no candidate meets every limit"):
        sizing.choose({"past": margins(300.0, 79.9)}, LIMITS, {"past": 0.5})
    assert sizing.choose({"inside": margins(300.0, 80.1)}, LIMITS, {"inside": 1.0}) == "inside"


def test_ties_go_to_the_smaller_area_in_either_order():
    # 0.500 and 0.495 lie within the tie, 0.480 does not
    best, close, far = margins(300.0, 120.0), margins(300.0, 119.6), margins(300.0, 118.4)
    for order in (("best", "close"), ("close", "best")):
        tables = {name: {"best": best, "close": close}[name] for name in order}
        assert sizing.choose(tables, LIMITS, {"best": 2.0, "close": 1.0}) == "close"
        assert sizing.choose(tables, LIMITS, {"best": 1.0, "close": 2.0}) == "best"
    assert sizing.choose({"best": best, "far": far}, LIMITS, {"best": 2.0, "far": 1.0}) == "best"


@pytest.mark.parametrize("table", [
    {"tt": {"hold_snm": 200.0, "write_margin": 120.0}},
    {"tt": {"hold_snm": 200.0, "write_margin": 120.0}, "fs": {"hold_snm": 200.0}},
    margins(200.0, math.nan),
    margins(200.0, "120"),
    margins(None, 120.0),
], ids=["corner missing", "row missing", "nan", "text", "none"])
def test_missing_or_garbled_figures_fail(table):
    with pytest.raises(MeasureError):
        sizing.choose({"good": margins(300.0, 200.0), "bad": table}, LIMITS, {"good": 1.0, "bad": 1.0})


def test_a_missing_area_or_no_candidate_fails():
    with pytest.raises(MeasureError, match="area"):
        sizing.choose({"a": margins(300.0, 200.0)}, LIMITS, {})
    with pytest.raises(MeasureError, match="no candidates"):
        sizing.choose({}, LIMITS, {})


def test_width_search_finds_the_first_passing_width_in_batches():
    widths = list(range(100, 1005, 5))
    calls = []

    def test(batch):
        calls.append(batch)
        return [w >= 637 for w in batch]
    assert sizing.smallest_passing(widths, test, 6) == 640
    assert all(len(batch) <= 6 for batch in calls) and len(calls) <= 4
    assert sizing.smallest_passing(widths, lambda batch: [True] * len(batch), 6) == 100


def test_width_search_refuses_a_wider_width_that_fails():
    with pytest.raises(MeasureError, match="passes but the wider"):
        sizing.smallest_passing(list(range(10)), lambda batch: [w % 2 == 0 for w in batch], 9)


def test_access_estimate_is_c_dv_over_i():
    # 16 fF from 0.9 V to 50 mV at 4 uA
    assert sizing.access_estimate(16e-15, 4e-6, 0.9) == pytest.approx(3.4)
    with pytest.raises(MeasureError):
        sizing.access_estimate(16e-15, 0.0, 0.9)


@pytest.mark.parametrize("name", KITS)
def test_the_rows_and_corners_come_from_the_locked_limits(name):
    spec = sizing.load_spec(load_kit(name))
    assert len(spec.corners) == 15
    assert {c.process for c in spec.corners} == {"tt", "ss", "ff", "sf", "fs"}
    assert {c.temp for c in spec.corners} == {-40, 27, 125}
    assert spec.limits["hold_snm"][0] == 100 and spec.limits["write_margin"][0] == 80
    assert spec.access_ns == 5


def test_an_unknown_kit_stops_with_one_line(capsys, tmp_path):
    assert sizing.main(["--kit", "nokit", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "nokit" in err


def test_a_failed_simulation_stops_the_run_and_writes_nothing(capsys, monkeypatch, tmp_path):
    def fail(task):
        raise SimulationError("device.sp failed: timestep too small")
    monkeypatch.setattr(sizing, "device_job", fail)
    report = tmp_path / "sizing.md"
    code = sizing.main(["--kit", "sky130A", "--jobs", "1", "--out", str(tmp_path / "out"),
                        "--designs", str(tmp_path), "--report", str(report)])
    err = capsys.readouterr().err
    assert code == 1 and err.count("\n") == 1 and "timestep too small" in err
    assert not (tmp_path / "sky130A.toml").exists() and not report.exists()
