import numpy as np
import pytest

from frieze_tile.benches import access
from frieze_tile.kits import load_kit
from frieze_tile.measure import MeasureError, read_one, read_zero
from frieze_tile.sim import SimulationError
from frieze_tile.timing import Timing

from cases.plant_reads import VDD, PlantedRun, one, points, read, zero

TIMING = Timing(edge_ns=0.2, write_pulse_ns=2.0, write_to_read_ns=25.0, precharge_min_ns=4.0, read_end_max_ns=50.0)


def bench(tmp_path, read0_least=None, read0_most=None, read1_most=None):
    plants = {"read0_least": read0_least or zero(2.0), "read0_most": read0_most or zero(1.5),
              "read1_most": read1_most or one()}
    return access.access(PlantedRun(tmp_path, plants, kit=load_kit("sky130A"), timing=TIMING))


@pytest.mark.parametrize("least, most", [(2.0, 3.0), (3.0, 2.0)])
def test_the_slower_zero_read_is_printed_in_either_order(tmp_path, least, most):
    found = bench(tmp_path, read0_least=zero(least), read0_most=zero(most))
    assert found["read0_least_time_ns"] == pytest.approx(least, abs=0.005)
    assert found["read0_most_time_ns"] == pytest.approx(most, abs=0.005)
    assert found["time_ns"] == pytest.approx(3.0, abs=0.005)
    assert found.notes == []


def test_a_fall_just_inside_50_mv_is_timed_and_one_just_past_is_not(tmp_path):
    inside = bench(tmp_path / "in", read0_least=zero(2.0, low=0.0499))
    assert "time_ns" in inside and inside["read0_least_time_ns"] > 1.9
    past = bench(tmp_path / "past", read0_least=zero(2.0, low=0.0501))
    assert "time_ns" not in past and "read0_least_time_ns" not in past
    assert any("did not fall below 50 mV" in note for note in past.notes)


def test_a_fall_before_rwl_prints_no_time(tmp_path):
    found = bench(tmp_path, read0_most=zero(2.0, before=0.049))
    assert "time_ns" not in found
    assert any("before RWL rose" in note for note in found.notes)
    assert found["read0_most_rbl_low_mv"] == pytest.approx(49.0, abs=0.5)


def test_no_fall_at_all_prints_no_time(tmp_path):
    flat = read([("release", 0.0, VDD), ("rwl", 20.0, VDD)])
    found = bench(tmp_path, read0_least=flat)
    assert "time_ns" not in found
    assert any("did not fall" in note for note in found.notes)


def test_a_one_that_sags_below_50_mv_or_ends_below_half_the_supply_fails(tmp_path):
    for name, planted, words in (("sag", one(low=0.049, end=0.8), "fell to"), ("end", one(end=0.449), "ended"),
                                 ("held", one(low=0.06, end=0.451), None)):
        found = bench(tmp_path / name, read1_most=planted)
        if words is None:
            assert "time_ns" in found and found.notes == []
        else:
            assert "time_ns" not in found and any(words in note for note in found.notes)


@pytest.mark.parametrize("zero_low, one_low", [(0.30, 0.60), (0.60, 0.30)])
def test_the_lower_early_level_of_the_leakiest_patterns_is_printed_in_either_order(tmp_path, zero_low, one_low):
    read0 = read([("release", 0.0, VDD), ("rwl", -1.0, zero_low), ("rwl", 0.0, zero_low), ("rwl", 2.0, 0.0)])
    read1 = read([("release", 0.0, VDD), ("rwl", 0.0, one_low), ("rwl", 20.0, one_low)], qb=0.0)
    found = bench(tmp_path, read0_most=read0, read1_most=read1)
    assert found["rbl_before_rwl_mv"] == pytest.approx(1000 * min(zero_low, one_low), abs=0.5)


def test_the_swing_is_the_one_read_less_the_higher_zero_read_five_ns_after_rwl(tmp_path):
    # at 5 ns the zero reads stand at 0.1 V and 0.2 V, the one read at 0.75 V
    slow = read([("release", 0.0, VDD), ("rwl", 0.0, VDD), ("rwl", 5.0, 0.2), ("rwl", 6.0, 0.0)])
    fast = read([("release", 0.0, VDD), ("rwl", 0.0, VDD), ("rwl", 5.0, 0.1), ("rwl", 6.0, 0.0)])
    high = read([("release", 0.0, VDD), ("rwl", 5.0, 0.75), ("rwl", 20.0, 0.7)], qb=0.0)
    for least, most in ((slow, fast), (fast, slow)):
        found = bench(tmp_path, read0_least=least, read0_most=most, read1_most=high)
        assert found["swing_mv"] == pytest.approx(550.0, abs=0.5)
    assert found["read1_most_qb_v"] == 0.0 and found["read0_most_qb_v"] == VDD


def test_a_missing_or_garbled_waveform_fails_with_no_figure(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        bench(tmp_path / "none", read0_most=lambda folder, values: None)

    def garbled(folder, values):
        (folder / "access.txt").write_text("0 0.9 0 0.9 0 0.9\nx\n")
    with pytest.raises(SimulationError):
        bench(tmp_path / "garbled", read1_most=garbled)


def test_the_decisions_refuse_a_trace_that_misses_the_window():
    t = np.linspace(0.0, 10.0, 101)
    v = np.full_like(t, VDD)
    with pytest.raises(MeasureError, match="do not lie inside"):
        read_zero(t, v, 1.0, 5.0, 20.0, 0.05)
    with pytest.raises(MeasureError, match="do not lie inside"):
        read_one(t, v, 1.0, 5.0, 20.0, 0.05, VDD)


def crossings(text, rising):
    found = points(text)
    return [t0 + (t1 - t0) * (VDD / 2 - v0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(found, found[1:])
            if (v1 > v0) == rising and min(v0, v1) < VDD / 2 < max(v0, v1)]


def test_the_stimulus_keeps_the_rules():
    waves, events, stop = access.stimulus(VDD, TIMING, 5.0, 0, 1)
    assert events["rwl"] - events["release"] == pytest.approx(45.0)
    assert events["end"] - events["rwl"] == pytest.approx(access.WINDOW_NS)
    assert crossings(waves["pre_n"], True)[0] - crossings(waves["pre_n"], False)[0] == pytest.approx(4.0)
    rises, falls = crossings(waves["wwl_row"], True), crossings(waves["wwl_row"], False)
    assert [f - r for r, f in zip(rises, falls)] == pytest.approx([2.0, 2.0])
    assert events["rwl"] - falls[-1] == pytest.approx(25.0)
    assert min(t for t, _ in points(waves["pre_n"])) == 0.0 and stop > events["end"]
    held, held_events, _ = access.stimulus(VDD, TIMING, 5.0, 0, 1, precharge=False)
    assert len(points(held["pre_n"])) == 1 and held_events["rwl"] == pytest.approx(events["rwl"])
