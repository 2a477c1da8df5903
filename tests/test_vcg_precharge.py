import numpy as np
import pytest

from frieze_tile.benches import vcg_precharge
from frieze_tile.kits import load_kit
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.timing import Timing

from cases.plant_precharge import precharge
from cases.plant_reads import VDD, PlantedRun

TIMING = Timing(edge_ns=0.2, write_pulse_ns=2.0, write_to_read_ns=25.0, precharge_min_ns=4.0, read_end_max_ns=50.0)


def bench(tmp_path, plant):
    run = PlantedRun(tmp_path, {"vcg_precharge": plant}, kit=load_kit("sky130A"), timing=TIMING)
    return vcg_precharge.precharge_array(run)


def reach(rise, end=VDD):
    """Time from PRE_N at half the supply until a straight rise from 0 V over rise ns to end passes
    10 mV below the supply."""
    return rise * (VDD - 0.010) / end


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3)])
def test_the_slowest_column_is_found_in_either_order(tmp_path, first, second):
    found = bench(tmp_path, precharge({first: 2.5, second: 3.5}))
    assert found["time_ns"] == pytest.approx(reach(3.5), abs=0.005)
    assert found["slowest_column"] == second
    assert found[f"time_c{first}_ns"] == pytest.approx(reach(2.5), abs=0.005)
    assert found.notes == []


def test_every_column_is_printed(tmp_path):
    found = bench(tmp_path, precharge({}))
    assert [key for key in found if key.startswith("time_c")] == [f"time_c{c}_ns" for c in range(16)]
    assert found["time_c15_ns"] == pytest.approx(reach(1.0), abs=0.005)


def test_the_time_runs_from_pre_n_at_half_the_supply(tmp_path):
    found = bench(tmp_path, precharge({c: 3.0 for c in range(16)}))
    assert found["time_ns"] == pytest.approx(reach(3.0), abs=0.005)


def test_one_column_just_past_10_mv_leaves_the_time_out(tmp_path):
    inside = bench(tmp_path / "in", precharge({7: 3.0}, end={7: VDD - 0.0099}))
    assert inside["time_ns"] == pytest.approx(reach(3.0, VDD - 0.0099), abs=0.005)
    past = bench(tmp_path / "past", precharge({7: 3.0}, end={7: VDD - 0.0101}))
    assert "time_ns" not in past and "time_c7_ns" not in past and "time_c6_ns" in past
    assert any(note.startswith("column 7:") and "not within 10 mV" in note for note in past.notes)


def test_a_column_that_did_not_start_at_0_v_leaves_the_time_out(tmp_path):
    assert "time_ns" in bench(tmp_path / "in", precharge(start={2: 0.0099}))
    past = bench(tmp_path / "past", precharge(start={2: 0.0101}))
    assert "time_ns" not in past
    assert any(note.startswith("column 2:") and "not 0 V" in note for note in past.notes)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        bench(tmp_path, lambda folder, values: None)


def test_a_garbled_waveform_fails(tmp_path):
    def garbled(folder, values):
        (folder / "vcg_precharge.txt").write_text("0 0.9 0 0\n1e-9 x 1e-9 0.9\n")
    with pytest.raises(SimulationError):
        bench(tmp_path, garbled)


def test_a_waveform_short_of_columns_fails(tmp_path):
    def short(folder, values):
        t = np.linspace(0.0, 1e-8, 11)
        np.savetxt(folder / "vcg_precharge.txt", np.column_stack([t, t, t, t]))
    with pytest.raises(SimulationError, match="columns"):
        bench(tmp_path, short)


def test_every_rbl_is_held_until_pre_n_starts_to_fall():
    waves, events, stop = vcg_precharge.stimulus(0.9, TIMING)
    assert waves["hold"] == "0 0.9 1e-09 0.9 1.001e-09 0"
    assert waves["pre_n"] == "0 0.9 1e-09 0.9 1.2e-09 0"
    assert events["pre_n"] == pytest.approx(1.1)
    assert stop == pytest.approx(1.1 + 2 * TIMING.precharge_min_ns)
    assert vcg_precharge.holds().splitlines()[15] == "shold15 rbl15 ground hold 0 hold_switch"


def test_no_read_wordline_is_driven():
    nodes = vcg_precharge.vcg_access.ports(accessed=None).split()
    assert "rwl" not in nodes and nodes.count("pre_n") == 1 and nodes.count("rbl0") == 1


class ChargeRun(PlantedRun):
    """A run whose DC and AC decks return a planted current curve and capacitance points."""

    def __init__(self, folder, current, cap, points=5):
        super().__init__(folder, {}, kit=load_kit("ihp-sg13g2"), supply=0.8)
        self.current, self.cap, self.points, self.decks = current, cap, points, []

    def deck(self, template, name, **values):
        self.decks.append((template, values))
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        volts = np.linspace(0.0, self.supply, 101)
        np.savetxt(folder / "current.txt", np.column_stack([volts, np.full_like(volts, self.current)]))
        log = "".join(f"cap {v:.6g} {self.cap:.6g}\n" for v in np.linspace(0.0, self.supply, self.points))
        return folder, log


def test_the_second_method_is_c_dv_over_i_with_every_other_rbl_following(tmp_path):
    # 40 fF over 0.79 V at 20 uA is 1.58 ns
    run = ChargeRun(tmp_path, 20e-6, 40e-15)
    found = vcg_precharge.charge_time_of(run, 5)
    assert found["time_ns"] == pytest.approx(1.58, rel=1e-6)
    circuit = run.decks[0][1]["circuit"].splitlines()
    assert circuit[0].split()[-1] == vcg_precharge.ARRAY and circuit[0].split().count("pre_n") == 0
    assert len([line for line in circuit if line.startswith("efollow")]) == 15
    assert "efollow4 rbl4 0 rbl5 0 1" in circuit and run.decks[0][1]["node"] == "rbl5"


def test_the_second_method_fails_on_missing_capacitance_points(tmp_path):
    with pytest.raises(MeasureError, match="capacitance points"):
        vcg_precharge.charge_time_of(ChargeRun(tmp_path, 20e-6, 40e-15, points=4), 5)


def test_the_second_method_fails_where_no_current_charges_rbl(tmp_path):
    with pytest.raises(MeasureError, match="no current"):
        vcg_precharge.charge_time_of(ChargeRun(tmp_path, -1e-9, 40e-15), 5)
