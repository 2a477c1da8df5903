import numpy as np
import pytest

from frieze_tile.benches import pattern
from frieze_tile.kits import load_kit
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.timing import Timing

from cases.plant_reads import VDD, PlantedRun, points

TIMING = Timing(edge_ns=0.2, write_pulse_ns=2.0, write_to_read_ns=25.0, precharge_min_ns=4.0, read_end_max_ns=50.0)


def crossings(text, rising):
    found = points(text)
    return [t0 + (t1 - t0) * (VDD / 2 - v0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(found, found[1:])
            if (v1 > v0) == rising and min(v0, v1) < VDD / 2 < max(v0, v1)]


def test_the_words_of_each_pattern():
    assert pattern.word("checker", 0)[:4] == [0, 1, 0, 1] and pattern.word("checker", 15)[:4] == [1, 0, 1, 0]
    assert pattern.word("inverse", 0)[:4] == [1, 0, 1, 0]
    assert pattern.word("zeros", 15) == [0] * 16 and pattern.word("ones", 0) == [1] * 16
    with pytest.raises(ValueError):
        pattern.word("stripes", 0)


def test_a_bit_is_decided_by_the_read_criterion_and_half_the_supply():
    assert pattern.decide(0.0499, VDD) == 0
    assert pattern.decide(0.0501, VDD) is None
    assert pattern.decide(VDD / 2, VDD) is None
    assert pattern.decide(VDD / 2 + 1e-4, VDD) == 1
    with pytest.raises(MeasureError):
        pattern.decide(float("nan"), VDD)


def test_the_sequence_keeps_the_timing_rules():
    schedule = pattern.sequence(VDD, TIMING, 5.0)
    waves = schedule.texts()
    assert len(schedule.reads) == 9
    pre_falls, pre_rises = crossings(waves["pre_n"], False), crossings(waves["pre_n"], True)
    assert [r - f for f, r in zip(pre_falls, pre_rises)] == pytest.approx([4.0] * 9)
    for row in range(16):
        rises, falls = crossings(waves[f"wwl{row}"], True), crossings(waves[f"wwl{row}"], False)
        assert [f - r for r, f in zip(rises, falls)] == pytest.approx([2.0] * len(rises))
        for read in crossings(waves[f"rwl{row}"], True):
            last_write = max(f for f in falls if f < read)
            assert read - last_write >= 25.0 - 1e-9
            release = max(r for r in pre_rises if r < read)
            assert 0 < read - release <= TIMING.rwl_wait_max_ns(5.0)
            # PRE_N is high again before RWL starts to rise and stays so until RWL has fallen
            after = min(f for f in crossings(waves[f"rwl{row}"], False) if f > read)
            assert not any(read - 0.2 < f < after + 0.2 for f in pre_falls)
    # the bitlines of every column are complementary whenever a WWL is high
    times = np.linspace(0.0, max(s for _, _, s, _ in schedule.reads), 20001)
    high = np.zeros_like(times, dtype=bool)
    for row in range(16):
        p = points(waves[f"wwl{row}"])
        high |= np.interp(times, [t for t, _ in p], [v for _, v in p]) > 0.01
    for c in range(16):
        wbl, wblb = points(waves[f"wbl{c}"]), points(waves[f"wblb{c}"])
        total = (np.interp(times, [t for t, _ in wbl], [v for _, v in wbl])
                 + np.interp(times, [t for t, _ in wblb], [v for _, v in wblb]))
        assert np.allclose(total[high], VDD)


def plant(wrong=None, level=None, short=False):
    """RBL of every column at the expected bit at each sample, with one bit changed if asked."""
    def write(folder, values):
        schedule = pattern.sequence(VDD, TIMING, 5.0)
        stop = float(values["stop"]) * 1e9
        t = np.linspace(0.0, stop / 2 if short else stop, 40001)
        columns = []
        for c in range(16):
            marks, levels = [], []
            for label, row, sample, expected in schedule.reads:
                value = VDD * expected[c]
                if wrong == (label, c):
                    value = VDD * (1 - expected[c]) if level is None else level
                marks += [sample - 0.5, sample + 0.5]
                levels += [value, value]
            columns += [t * 1e-9, np.interp(t, marks, levels)]
        np.savetxt(folder / "pattern.txt", np.column_stack(columns))
    return write


def run(tmp_path, planter):
    return pattern.pattern(PlantedRun(tmp_path, {"pattern": planter}, kit=load_kit("sky130A"), timing=TIMING))


def test_a_clean_run_reads_every_bit_once(tmp_path):
    found = run(tmp_path, plant())
    assert found["errors"] == 0 and found["bits_read"] == 144 and found.notes == []
    assert found["checker_row15_errors"] == 0 and found["inner_row1_errors"] == 0


def test_a_wrong_bit_and_an_undecided_bit_are_errors_named_by_their_read(tmp_path):
    found = run(tmp_path / "wrong", plant(wrong=("ones_row0", 7)))
    assert found["errors"] == 1 and found["ones_row0_errors"] == 1 and found["bits_read"] == 144
    assert found.notes == ["ones_row0 column 7: expected 1, read 0"]
    found = run(tmp_path / "between", plant(wrong=("inner_row1", 3), level=0.2))
    assert found["errors"] == 1 and "undecided" in found.notes[0]


def test_a_sample_past_the_end_of_the_trace_reads_fewer_bits(tmp_path):
    found = run(tmp_path, plant(short=True))
    assert 0 < found["bits_read"] < 144 and found["bits_read"] % 16 == 0
    assert found["errors"] == 0
    assert any("outside the trace" in note for note in found.notes)


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        run(tmp_path / "none", lambda folder, values: None)

    def garbled(folder, values):
        (folder / "pattern.txt").write_text("0 1 0\n")
    with pytest.raises(SimulationError):
        run(tmp_path / "garbled", garbled)


def test_the_points_of_the_schedule_are_its_waves_by_port():
    schedule = pattern.sequence(VDD, TIMING, 5.0)
    found, texts = schedule.points(), schedule.texts()
    assert len(found) == 4 * 16 + 1
    for port, node in (("PRE_N", "pre_n"), ("WWL[15]", "wwl15"), ("RWL[0]", "rwl0"), ("WBLB[3]", "wblb3")):
        assert [x for point in found[port] for x in point] == pytest.approx(
            [x for point in points(texts[node]) for x in point], abs=1e-6)
