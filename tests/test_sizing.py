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


FLOOR = 0.5


def test_the_least_area_wins_in_either_order():
    # both keep a relative margin of 0.5 or more; b is smaller
    wide, narrow = margins(400.0, 160.0), margins(200.0, 120.0)
    for order in (("a", "b"), ("b", "a")):
        tables = {name: {"a": wide, "b": narrow}[name] for name in order}
        assert sizing.area_groups(tables, LIMITS, {"a": 1.0, "b": 0.9}, FLOOR) == [["b"], ["a"]]
        assert sizing.area_groups(tables, LIMITS, {"a": 0.9, "b": 1.0}, FLOOR) == [["a"], ["b"]]


def test_a_candidate_just_inside_the_floor_stays_and_one_just_past_it_goes():
    # write margin 120 mV is 0.5 above 80 mV; 119.9 mV is just below the floor
    tables = {"past": margins(300.0, 119.9), "inside": margins(300.0, 120.1)}
    assert sizing.area_groups(tables, LIMITS, {"past": 0.5, "inside": 1.0}, FLOOR) == [["inside"]]
    with pytest.raises(MeasureError, match="no candidate keeps a relative margin of 0.5"):
        sizing.area_groups({"past": margins(300.0, 119.9)}, LIMITS, {"past": 0.5}, FLOOR)


def test_ties_in_area_go_to_the_larger_margin_first_in_either_order():
    # areas 1.0 and 1.009 lie within the tie, 1.02 does not
    best, close = margins(300.0, 160.0), margins(300.0, 140.0)
    for order in (("best", "close"), ("close", "best")):
        tables = {name: {"best": best, "close": close}[name] for name in order}
        assert sizing.area_groups(tables, LIMITS, {"best": 1.009, "close": 1.0}, FLOOR) == [["best", "close"]]
        assert sizing.area_groups(tables, LIMITS, {"best": 1.0, "close": 1.009}, FLOOR) == [["best", "close"]]
        assert sizing.area_groups(tables, LIMITS, {"best": 1.02, "close": 1.0}, FLOOR) == [["close"], ["best"]]


@pytest.mark.parametrize("table", [
    {"tt": {"hold_snm": 200.0, "write_margin": 120.0}},
    {"tt": {"hold_snm": 200.0, "write_margin": 120.0}, "fs": {"hold_snm": 200.0}},
    margins(200.0, math.nan),
    margins(200.0, "120"),
    margins(None, 120.0),
], ids=["corner missing", "row missing", "nan", "text", "none"])
def test_missing_or_garbled_figures_fail(table):
    with pytest.raises(MeasureError):
        sizing.area_groups({"good": margins(300.0, 200.0), "bad": table}, LIMITS, {"good": 1.0, "bad": 1.0}, FLOOR)


def test_a_missing_area_or_no_candidate_fails():
    with pytest.raises(MeasureError, match="area"):
        sizing.area_groups({"a": margins(300.0, 200.0)}, LIMITS, {}, FLOOR)
    with pytest.raises(MeasureError, match="area"):
        sizing.area_groups({"a": margins(300.0, 200.0)}, LIMITS, {"a": 0.0}, FLOOR)
    with pytest.raises(MeasureError, match="no candidates"):
        sizing.area_groups({}, LIMITS, {}, FLOOR)


def test_the_slowest_time_is_the_largest_in_either_order_and_inf_counts():
    assert sizing.slowest({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert sizing.slowest({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert sizing.slowest({"a": 1.0, "b": math.inf}) == ("b", math.inf)
    with pytest.raises(MeasureError):
        sizing.slowest({"a": 1.0, "b": math.nan})
    with pytest.raises(MeasureError):
        sizing.slowest({})


def test_retention_needs_an_open_lobe_at_every_corner_of_the_row():
    held = {"tt": {"retention_mv": 0.1}, "fs": {"retention_mv": 2.0}}
    assert sizing.retains(held, ("tt", "fs"))
    assert not sizing.retains({**held, "fs": {"retention_mv": 0.0}}, ("tt", "fs"))
    assert not sizing.retains({"tt": {"retention_mv": 0.0}, "fs": {"retention_mv": 2.0}}, ("tt", "fs"))
    with pytest.raises(MeasureError):
        sizing.retains({"tt": {"retention_mv": 0.1}}, ("tt", "fs"))
    with pytest.raises(MeasureError):
        sizing.retains({"tt": {"retention_mv": math.nan}, "fs": {"retention_mv": 2.0}}, ("tt", "fs"))


def test_precharge_options_rise_in_total_width_with_fewer_fingers_first():
    options = sizing.precharge_options({"pre_fingers": (1, 2, 3), "pre_w": (420, 630)})
    assert options == [(1, 420), (1, 630), (2, 420), (2, 630), (3, 420), (3, 630)]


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


@pytest.mark.parametrize("name", KITS)
def test_the_rows_and_corners_come_from_the_locked_limits(name):
    spec = sizing.load_spec(load_kit(name))
    assert len(spec.corners) == 15
    assert {c.process for c in spec.corners} == {"tt", "ss", "ff", "sf", "fs"}
    assert {c.temp for c in spec.corners} == {-40, 27, 125}
    assert spec.limits["hold_snm"][0] == 100 and spec.limits["write_margin"][0] == 80
    assert spec.access_ns == 5
    assert spec.drv == (0.40, ("tt_27", "ss_27", "ff_27", "sf_27", "fs_27"))


def test_the_limits_of_the_first_release_are_read_beside_those_of_the_second(tmp_path):
    # the macro's limits name the same signoff kit and sort first; the kit's own file is read
    signoff = sizing.SIGNOFF
    for name in ("sram8t_macro_sky130.limits.toml", "sram8t_sky130.limits.toml"):
        (tmp_path / name).write_text((signoff / name).read_text())
    spec = sizing.load_spec(load_kit("sky130A"), tmp_path)
    assert spec.path.name == "sram8t_sky130.limits.toml" and spec.access_ns == 5


@pytest.mark.parametrize("text", [None, "kind = [", 'kind = "analog"\nkit = "ihp-sg13g2"\n'])
def test_a_missing_garbled_or_foreign_limits_file_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "sram8t_sky130.limits.toml").write_text(text)
    (tmp_path / "sram8t_macro_sky130.limits.toml").write_text((sizing.SIGNOFF / "sram8t_macro_sky130.limits.toml").read_text())
    with pytest.raises(sizing.InputError):
        sizing.load_spec(load_kit("sky130A"), tmp_path)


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


def test_a_draw_gives_the_mean_sigma_three_sigma_end_and_the_slowest_seed_in_either_order():
    # times 1, 2, 3 ns: mean 2, sample sigma 1, so the high end is 5 ns
    for order in ((1, 2, 3), (3, 2, 1)):
        values = {seed: float(seed) for seed in order}
        draw = sizing.spread("fs_m40", 1.9, values)
        assert (draw.mean, draw.sigma, draw.high) == (2.0, 1.0, 5.0)
        assert (draw.corner, draw.nominal, draw.seed, draw.worst, draw.samples) == ("fs_m40", 1.9, 3, 3.0, 3)


def test_a_draw_with_a_time_never_reached_is_inf():
    draw = sizing.spread("sf_m40", 18.0, {1: 20.0, 2: math.inf, 3: 22.0})
    assert draw.high == math.inf and draw.seed == 2


@pytest.mark.parametrize("values, nominal", [
    ({1: 2.0}, 2.0),
    ({}, 2.0),
    ({1: 2.0, 2: math.nan}, 2.0),
    ({1: 2.0, 2: "3"}, 2.0),
    ({1: 2.0, 2: None}, 2.0),
    ({1: 2.0, 2: 3.0}, math.nan),
], ids=["one sample", "none", "nan", "text", "missing", "garbled nominal"])
def test_a_short_or_garbled_draw_fails(values, nominal):
    with pytest.raises(MeasureError):
        sizing.spread("fs_m40", nominal, values)


def test_the_read_stack_of_least_gate_area_wins_in_either_order():
    # 1.76 x 0.25 = 0.440 um2 against 1.50 x 0.30 = 0.450 um2
    for picks in ({250: 1760, 300: 1500}, {300: 1500, 250: 1760}):
        assert sizing.least_gate_area(picks) == (250, 1760)
    # 1.80 x 0.25 = 0.450 um2 ties with 1.50 x 0.30, and the shorter length wins
    assert sizing.least_gate_area({300: 1500, 250: 1800}) == (250, 1800)
    for garbled in ({}, {250: 0}, {250: 1760.5}, {250: None}):
        with pytest.raises(MeasureError):
            sizing.least_gate_area(garbled)


def draws(read_high, settle_high, read_worst=4.4, settle_worst=20.0):
    return {"read": sizing.Draw("fs_m40", 3.6, 3.9, 0.2, read_high, 34, read_worst, 40),
            "settle": sizing.Draw("sf_m40", 12.0, 13.0, 3.0, settle_high, 18, settle_worst, 40)}


def final_figures():
    figures = {"settle_ns": 12.0, "precharge_ns": 3.0, "read_ns": 3.6, "hold_snm": 250.0, "write_margin": 150.0,
               "drv_v": 0.3}
    return {"tt_27": dict(figures), "fs_m40": dict(figures)}


def test_final_draws_just_inside_pass_and_just_past_fail():
    kit = load_kit("sky130A")
    spec = sizing.Spec("limits", (), {"hold_snm": (100.0, ("tt_27", "fs_m40")), "write_margin": (80.0, ("tt_27",))},
                       5.0, 100.0, (0.4, ("tt_27",)))
    timing = sizing.TIMING["sky130A"]
    sizing.check_final(kit, spec, timing, final_figures(), draws(4.5, 25.0))
    with pytest.raises(MeasureError, match="read of 4.51 ns"):
        sizing.check_final(kit, spec, timing, final_figures(), draws(4.51, 25.0))
    with pytest.raises(MeasureError, match="settle of 25.01 ns"):
        sizing.check_final(kit, spec, timing, final_figures(), draws(4.5, 25.01))
    with pytest.raises(MeasureError, match="settle of inf ns"):
        sizing.check_final(kit, spec, timing, final_figures(), draws(4.5, math.inf))
    # the slowest seed past the bound fails though the mean plus 3 sigma lies inside it
    sizing.check_final(kit, spec, timing, final_figures(), draws(4.4, 24.0, read_worst=4.5, settle_worst=25.0))
    with pytest.raises(MeasureError, match="4.51 ns at seed 34"):
        sizing.check_final(kit, spec, timing, final_figures(), draws(4.4, 24.0, read_worst=4.51))
    with pytest.raises(MeasureError, match="25.01 ns at seed 18"):
        sizing.check_final(kit, spec, timing, final_figures(), draws(4.4, 24.0, settle_worst=25.01))


def test_a_sample_header_holds_the_mismatch_models_and_its_seed(tmp_path):
    kit = load_kit("sky130A")
    corner = sizing.Corner("fs_m40", "fs", -40, 0.9)
    text = open(sizing.header(kit, corner, tmp_path / "s7", seed=7)).read()
    assert "MC_MM_SWITCH=1" in text and ".option seed=7" in text and ".temp -40" in text
    nominal = open(sizing.header(kit, corner, tmp_path / "s0")).read()
    assert "_mm" not in nominal and "seed" not in nominal


def test_a_read_draw_is_judged_at_four_sigma_and_reports_three():
    # times 1, 2, 3 ns: mean 2, sample sigma 1
    draw = sizing.spread("fs_m40", 1.9, {1: 1.0, 2: 2.0, 3: 3.0}, sizing.READ_SIGMAS)
    assert (draw.high, draw.three, draw.sigmas) == (6.0, 5.0, 4)
    assert draw.within(6.0) and not draw.within(5.99)
