from pathlib import Path

import numpy as np
import pytest

from frieze_tile.benches import dynamic
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.timing import Timing

from cases.plant_reads import PlantedRun

VDD = 0.9
TIMING = Timing(edge_ns=0.2, write_pulse_ns=2.0, write_to_read_ns=20.0, precharge_min_ns=4.0, read_end_max_ns=50.0)


def points(text):
    values = [float(x) for x in text.split()]
    return [(values[k] * 1e9, values[k + 1]) for k in range(0, len(values), 2)]


def falls(text):
    """Half-supply crossings of the falling ramps of a pwl text, in ns."""
    found = points(text)
    return [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(found, found[1:]) if v0 > v1]


def planted(folder, plant):
    return PlantedRun(Path(folder), {"settle": plant, "precharge": plant}, timing=TIMING)


def write_file(path, time_ns, *traces):
    columns = []
    for trace in traces:
        columns += [time_ns * 1e-9, trace]
    np.savetxt(path, np.column_stack(columns))


def settle_plant(after_write1, after_write0, reach=0.9 * VDD):
    """Q rises after the first WWL pulse and QB after the second, each from 0.5 V at WWL falling
    to reach at the given time after it, then on to the supply."""
    def plant(folder, values):
        fall1, fall2 = falls(values["wwl"])
        stop = float(values["stop"]) * 1e9
        t = np.linspace(0.0, stop, 40001)

        def rise(fall, delay):
            slope = (reach - 0.5) / delay
            return np.clip(np.where(t < fall - 1.0, 0.0, 0.5 + slope * (t - fall)), 0.0, reach)
        q = np.where(t < fall2 - 1.0, rise(fall1, after_write1), 0.0)
        qb = np.where(t < fall1 - 1.0, VDD, np.where(t < fall2 - 1.0, 0.0, rise(fall2, after_write0)))
        wwl = np.zeros_like(t)
        write_file(folder / "settle.txt", t, wwl, q, qb)
    return plant


@pytest.mark.parametrize("write1, write0", [(3.0, 5.0), (5.0, 3.0)])
def test_settle_prints_the_slower_write_in_either_order(tmp_path, write1, write0):
    found = dynamic.write_settle(planted(tmp_path, settle_plant(write1, write0)))
    assert found["time_write1_ns"] == pytest.approx(write1, abs=0.01)
    assert found["time_write0_ns"] == pytest.approx(write0, abs=0.01)
    assert found["time_ns"] == pytest.approx(max(write1, write0), abs=0.01)
    assert found["slower_write"] == (0 if write0 > write1 else 1)


def test_settle_just_inside_and_just_past_the_band(tmp_path):
    inside = dynamic.write_settle(planted(tmp_path / "in", settle_plant(3.0, 4.0, reach=0.9 * VDD + 1e-4)))
    assert inside["time_ns"] == pytest.approx(4.0, abs=0.01)
    with pytest.raises(MeasureError, match="were not within 10%"):
        dynamic.write_settle(planted(tmp_path / "past", settle_plant(3.0, 4.0, reach=0.9 * VDD - 1e-4)))


def test_settle_fails_on_a_missing_or_garbled_waveform(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        dynamic.write_settle(planted(tmp_path / "none", lambda folder, values: None))

    def garbled(folder, values):
        (folder / "settle.txt").write_text("0 0 0 0 0 0\n1e-9 0.1 1e-9 nan\n")
    with pytest.raises(SimulationError):
        dynamic.write_settle(planted(tmp_path / "garbled", garbled))


def precharge_plant(delay, end, start_level=0.0):
    """RBL holds start_level until PRE_N crosses half the supply, then ramps to end over delay."""
    def plant(folder, values):
        start, = falls(values["pre_n"])
        stop = float(values["stop"]) * 1e9
        t = np.linspace(0.0, stop, 20001)
        rbl = np.interp(t, [0.0, start, start + delay, stop], [start_level, start_level, end, end])
        write_file(folder / "precharge.txt", t, np.zeros_like(t), rbl)
    return plant


def test_precharge_time_runs_from_pre_n_falling(tmp_path):
    # a ramp to the supply over 3 ns is within 10 mV of it at 3 * 0.89 / 0.9 ns
    found = dynamic.precharge(planted(tmp_path, precharge_plant(3.0, VDD)))
    assert found["time_ns"] == pytest.approx(3.0 * 0.89 / 0.9, abs=0.01)


def test_precharge_just_inside_and_just_past_10_mv(tmp_path):
    inside = dynamic.precharge(planted(tmp_path / "in", precharge_plant(3.0, VDD - 0.0099)))
    assert inside["time_ns"] == pytest.approx(3.0 * 0.89 / 0.8901, abs=0.01)
    with pytest.raises(MeasureError, match="not within 10 mV"):
        dynamic.precharge(planted(tmp_path / "past", precharge_plant(3.0, VDD - 0.0101)))


def test_precharge_refuses_rbl_that_did_not_start_at_0_v(tmp_path):
    with pytest.raises(MeasureError, match="not 0 V"):
        dynamic.precharge(planted(tmp_path, precharge_plant(3.0, VDD, start_level=0.2)))


def test_precharge_fails_on_a_missing_or_garbled_waveform(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        dynamic.precharge(planted(tmp_path / "none", lambda folder, values: None))

    def garbled(folder, values):
        (folder / "precharge.txt").write_text("0 0 0\n")
    with pytest.raises(SimulationError):
        dynamic.precharge(planted(tmp_path / "garbled", garbled))


def test_the_column_ports_follow_the_schematic_order():
    ports = dynamic.column_ports({"WWL": "w", "RWL[3]": "r3", "PRE_N": "p"}).split()
    assert ports[:16] == ["w"] * 16
    assert ports[16 + 12] == "r3" and ports[16] == "rwl[15]"
    assert ports[-6:] == ["wbl[0]", "wblb[0]", "rbl[0]", "p", "vdd", "vss"]


def test_a_wave_refuses_to_go_back_in_time():
    wave = dynamic.Wave(0.0, 0.2)
    assert wave.to(1.0, 0.9) == pytest.approx(1.1)
    with pytest.raises(ValueError):
        wave.to(0.5, 0.0)
