import pytest

from frieze_tile.benches import vcg_access
from frieze_tile.kits import load_kit
from frieze_tile.sim import SimulationError
from frieze_tile.timing import Timing

from cases.plant_reads import PlantedRun
from cases.plant_rows import COLS, row

TIMING = Timing(edge_ns=0.2, write_pulse_ns=2.0, write_to_read_ns=25.0, precharge_min_ns=4.0, read_end_max_ns=50.0)
ODD_HELD = {c: None for c in range(1, COLS, 2)}


def alternate(falls=None, **kwargs):
    return row({**ODD_HELD, **(falls or {})}, **kwargs)


def bench(tmp_path, row0_most=None, alternate_least=None):
    plants = {"row0_most": row0_most or row({}), "alternate_least": alternate_least or alternate()}
    return vcg_access.vcg_access(PlantedRun(tmp_path, plants, kit=load_kit("sky130A"), timing=TIMING))


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3)])
def test_the_slowest_column_is_found_in_either_order(tmp_path, first, second):
    found = bench(tmp_path, row0_most=row({first: 2.5, second: 3.5}))
    assert found["time_ns"] == pytest.approx(3.5, abs=0.005)
    assert found["row0_most_slowest_column"] == second
    assert found.notes == []


@pytest.mark.parametrize("whole, alternating", [(2.0, 3.0), (3.0, 2.0)])
def test_the_slower_read_is_printed_in_either_order(tmp_path, whole, alternating):
    found = bench(tmp_path, row0_most=row({5: whole}), alternate_least=alternate({8: alternating}))
    assert found["row0_most_time_ns"] == pytest.approx(whole, abs=0.005)
    assert found["alternate_least_time_ns"] == pytest.approx(alternating, abs=0.005)
    assert found["time_ns"] == pytest.approx(3.0, abs=0.005)


def test_the_columns_of_1_are_not_timed(tmp_path):
    found = bench(tmp_path)
    assert found["alternate_least_slowest_column"] % 2 == 0


def test_one_column_just_past_50_mv_leaves_the_time_out(tmp_path):
    assert "time_ns" in bench(tmp_path / "in", row0_most=row({}, low=0.0499))
    past = bench(tmp_path / "past", row0_most=row({}, low=0.0501))
    assert "time_ns" not in past
    assert any(note.startswith("row0_most, column 0:") and "did not fall below 50 mV" in note for note in past.notes)


def test_a_column_of_0_that_holds_its_precharge_fails(tmp_path):
    found = bench(tmp_path, alternate_least=alternate({4: None}))
    assert "time_ns" not in found
    assert any(note.startswith("alternate_least, column 4:") for note in found.notes)


def test_a_column_of_1_that_falls_fails(tmp_path):
    found = bench(tmp_path, alternate_least=alternate({7: 2.0}))
    assert "time_ns" not in found
    assert any(note.startswith("alternate_least, column 7:") and "stored 1" in note for note in found.notes)


@pytest.mark.parametrize("whole, alternating", [(0.3, 0.6), (0.6, 0.3)])
def test_rbl_before_rwl_is_the_lowest_column_of_either_read(tmp_path, whole, alternating):
    found = bench(tmp_path, row0_most=row({}, before=whole), alternate_least=alternate(before=alternating))
    assert found["rbl_before_rwl_mv"] == pytest.approx(300.0, abs=1.0)


def test_rbl_just_below_50_mv_before_rwl_fails(tmp_path):
    assert "time_ns" in bench(tmp_path / "in", row0_most=row({}, before=0.051))
    low = bench(tmp_path / "low", row0_most=row({}, before=0.049))
    assert "time_ns" not in low and any("before RWL rose" in note for note in low.notes)


def test_rgnd_is_taken_where_the_slowest_0_of_each_read_passes_50_mv(tmp_path):
    found = bench(tmp_path, row0_most=row({6: 3.0}, rgnd_peak=0.03), alternate_least=alternate(rgnd_peak=0.05))
    # the planted RGND peaks 1 ns after RWL and falls to half the peak at the end of the run,
    # a window and an edge after RWL
    after_peak = vcg_access.WINDOW_NS + TIMING.edge_ns - 1.0
    assert found["row0_most_rgnd_mv"] == pytest.approx(30.0 - 15.0 * 2.0 / after_peak, abs=0.05)
    assert found["alternate_least_rgnd_mv"] == pytest.approx(50.0, abs=0.5)


def test_no_rgnd_figure_for_a_read_that_failed(tmp_path):
    found = bench(tmp_path, row0_most=row({2: None}))
    assert "row0_most_rgnd_mv" not in found and "alternate_least_rgnd_mv" in found


def test_a_missing_trace_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        bench(tmp_path, row0_most=lambda folder, values: None)


def test_a_garbled_trace_fails(tmp_path):
    def garbled(folder, values):
        (folder / "vcg_access.txt").write_text("0 0.9 0 0.9\n1e-9 x 1e-9 0.9\n")
    with pytest.raises(SimulationError):
        bench(tmp_path, alternate_least=garbled)


def test_every_cell_starts_in_its_value_and_every_rbl_at_0_v():
    text = vcg_access.initial_states(lambda c: c % 2, 1, 0.9)
    assert ".ic v(xdut.q_r0_c1)=0 v(xdut.qb_r0_c1)=0.9" in text
    assert ".ic v(xdut.q_r0_c2)=0.9 v(xdut.qb_r0_c2)=0" in text
    assert ".ic v(xdut.q_r15_c16)=0.9 v(xdut.qb_r15_c16)=0" in text
    assert ".ic v(rbl15)=0" in text
    assert len(text.splitlines()) == 16 * 16 + 16


def test_only_the_accessed_rwl_is_driven():
    nodes = vcg_access.ports().split()
    assert nodes.count("rwl") == 1 and nodes.count("rgnd0") == 1 and nodes.count("rbl15") == 1
    assert len(nodes) == 6 * 16 + 3
