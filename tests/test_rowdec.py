import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from frieze_tile.benches import rowdec
from frieze_tile.benches.dynamic import Figures
from frieze_tile.decoder import DECODERS, READ, WRITE
from frieze_tile.kits import load_kit
from frieze_tile.measure import MeasureError
from frieze_tile.sizes import default_sizes_file, load_sizes

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 0.9
EDGE = 0.2
WINDOWS = {"setup": 2.0, "high": 6.0, "low": 4.0}
DECODER = DECODERS["sram8t_rowdec_16"]
# a short row: two live cells, the dummy and the foot
WIRE = rowdec.RowWire(wwl=((0, "pin"), (10, "c0"), (20, "c1")),
                      rwl=((0, "pin"), (10, "c0"), (20, "c1"), (25, "d"), (30, "f")),
                      rgnd=((10, "c0"), (20, "c1"), (25, "d"), (30, "f")),
                      ohms_per_nm={"wwl": 0.01, "rwl": 0.01, "rgnd": 0.001})
CONFIGS = {"sky130A": "sram8t_rowdec_sky130", "ihp-sg13g2": "sram8t_rowdec_sg13g2"}


def ramp(t, start, low, high, width=EDGE):
    return low + (high - low) * np.clip((t - start) / width, 0, 1)


class Deck:
    """Hand-written waveforms of one deck of the bench on a group of rowdec_16, with each selected
    wordline rising delay ns after its enable and falling as soon as the enable falls."""

    def __init__(self, delays=None, rgnd_delays=None, glitches=(), step=0.01):
        self.group = rowdec.groups(DECODER.rows)[0]
        self.cycles, stop = rowdec.schedule(self.group, WINDOWS)
        self.t = np.arange(0, stop + step / 2, step)
        self.traces = {name: np.zeros_like(self.t) for name in rowdec.probes(DECODER, self.group, WIRE)}
        delays = delays or {}
        rgnd_delays = rgnd_delays or {}
        for side in (WRITE, READ):
            enable = self.traces[{"W": "wen", "R": "ren"}[side]]
            for cycle in self.cycles:
                enable += ramp(self.t, cycle.rise, 0, SUPPLY) - ramp(self.t, cycle.fall, 0, SUPPLY)
                row = cycle.rows[side]
                delay = delays.get((side, row), 1.0)
                # crosses half the supply exactly delay ns after the enable does
                start = cycle.rise + EDGE / 2 + delay - 0.5
                level = ramp(self.t, start, 0, SUPPLY, 1.0) - ramp(self.t, cycle.fall + EDGE / 2, 0, SUPPLY, 1.0)
                net = {"W": "wwl", "R": "rwl"}[side]
                self.traces[f"{net}{row}"] += level
                self.traces[rowdec.far(side, row, WIRE)] += level
        for row in self.group:
            rgnd = np.full_like(self.t, SUPPLY)
            for cycle in self.cycles:
                if cycle.rows[READ] == row:
                    # falls by 0.95 of the supply in 0.5 ns, so it passes a tenth of the supply
                    # 0.9 / 0.95 of the way down, exactly the set delay after the enable
                    fall = cycle.rise + EDGE / 2 + rgnd_delays.get(row, 1.5) - 0.5 * 0.9 / 0.95
                    drop = ramp(self.t, fall, 0, 0.95 * SUPPLY, 0.5) - ramp(self.t, cycle.fall + 1, 0, 0.95 * SUPPLY, 0.5)
                    rgnd -= drop
            self.traces[rowdec.rgnd_far(row, WIRE)] = rgnd
        for name, cycle, level in glitches:
            c = self.cycles[cycle]
            middle = (c.rise + c.fall) / 2
            self.traces[name] = self.traces[name] + level * SUPPLY * np.clip(1 - np.abs(self.t - middle), 0, 1)

    def measure(self, t=None):
        return rowdec.measure(self.t if t is None else t, self.traces, self.cycles, DECODER, WIRE, SUPPLY, EDGE)


def limit(kit_name, row):
    config = tomllib.loads((ROOT / "signoff" / f"{CONFIGS[kit_name]}.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


# schedule and stimulus

@pytest.mark.parametrize("name", sorted(DECODERS))
def test_every_address_of_both_sides_once(name):
    rows = DECODERS[name].rows
    found = {WRITE: [], READ: []}
    for group in rowdec.groups(rows):
        cycles, _ = rowdec.schedule(group, WINDOWS)
        for cycle in cycles:
            assert cycle.rows[WRITE] != cycle.rows[READ]
            for side in found:
                found[side].append(cycle.rows[side])
    for side in found:
        assert sorted(found[side]) == list(range(rows))


@pytest.mark.parametrize("name", sorted(DECODERS))
def test_every_address_bit_moves_within_each_group(name):
    decoder = DECODERS[name]
    for group in rowdec.groups(decoder.rows):
        for b in range(decoder.bits):
            assert len({(row >> b) & 1 for row in group}) == 2


def test_the_address_moves_only_while_the_enable_is_low():
    group = rowdec.groups(DECODER.rows)[1]
    cycles, _ = rowdec.schedule(group, WINDOWS)
    waves = rowdec.stimulus(DECODER, cycles, SUPPLY, EDGE)
    for side, name in ((WRITE, "wa"), (READ, "ra")):
        enable = [float(v) for v in waves[{"W": "wen", "R": "ren"}[side]].split()]
        enable_points = list(zip(enable[::2], enable[1::2]))
        for b in range(DECODER.bits):
            values = [float(v) for v in waves[f"{name}{b}"].split()]
            for (t0, v0), (t1, v1) in zip(zip(values[::2], values[1::2]), zip(values[2::2], values[3::2])):
                if v0 != v1:
                    level = np.interp([t0 * 1e9, t1 * 1e9], [t * 1e9 for t, _ in enable_points],
                                      [v for _, v in enable_points])
                    assert max(level) == 0
        # the address of each cycle holds when its enable rises
        for cycle in cycles:
            for b in range(DECODER.bits):
                values = [float(v) for v in waves[f"{name}{b}"].split()]
                at = np.interp(cycle.rise * 1e-9, values[::2], values[1::2])
                assert at == pytest.approx(SUPPLY * ((cycle.rows[side] >> b) & 1))


def test_the_row_wire_follows_the_array_plan(built):
    kit = load_kit(built.name)
    sizes = load_sizes(default_sizes_file(built.name), kit)
    wire = rowdec.row_wire(kit, sizes, built / "gds" / "sram8t_vcg_cell.gds")
    assert [place for _, place in wire.wwl] == ["pin"] + [f"c{k}" for k in range(rowdec.COLUMNS)]
    assert [place for _, place in wire.rwl][-2:] == ["d", "f"]
    for net in ("wwl", "rwl", "rgnd"):
        xs = [x for x, _ in getattr(wire, net)]
        assert all(b > a for a, b in zip(xs, xs[1:]))
        assert 0 < wire.ohms_per_nm[net] < 1
    # RGND is drawn wider than the wordlines on sky130A
    assert wire.ohms_per_nm["rgnd"] <= wire.ohms_per_nm["wwl"]


# measurement

def test_a_clean_deck_gives_the_set_times():
    figures = Deck().measure()
    assert figures.notes == []
    assert figures["time_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["rgnd_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["unselected_share"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rises"] == 16 and figures["rgnd_falls"] == 8 and figures["errors"] == 0


@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
@pytest.mark.parametrize("level, fails", [(0.101, True), (0.099, False)])
def test_a_second_wordline_near_a_tenth_of_the_supply(kit_name, level, fails):
    other = Deck().cycles[2].rows[WRITE]
    figures = Deck(glitches=[(f"rwl{other}", 2, level)]).measure()
    assert figures["unselected_share"] == pytest.approx(level, abs=1e-4)
    assert (figures["unselected_share"] > limit(kit_name, "rowdec_unselected")) == fails


def test_the_selected_wordline_counts_as_unselected_before_its_enable():
    deck = Deck()
    row = deck.cycles[3].rows[WRITE]
    deck.traces[f"wwl{row}"] = deck.traces[f"wwl{row}"] + 0.2 * SUPPLY * (
        np.abs(deck.t - deck.cycles[3].start - 1.0) < 0.3)
    figures = deck.measure()
    assert figures["unselected_share"] == pytest.approx(0.2, abs=1e-6)
    assert figures["unselected_row"] == row and figures["unselected_cycle"] == 3


@pytest.mark.parametrize("order", [(1.2, 1.7), (1.7, 1.2)])
def test_the_slowest_wordline_is_taken_in_either_order(order):
    deck = Deck()
    first, second = deck.cycles[1].rows[READ], deck.cycles[5].rows[READ]
    figures = Deck(delays={(READ, first): order[0], (READ, second): order[1]}).measure()
    assert figures["read_time_ns"] == pytest.approx(1.7, abs=0.01)
    assert figures["read_row"] == (first if order[0] > order[1] else second)
    assert figures["time_ns"] == figures["read_time_ns"]
    assert figures["write_time_ns"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("order", [(1.1, 2.1), (2.1, 1.1)])
def test_the_slowest_rgnd_is_taken_in_either_order(order):
    deck = Deck()
    first, second = deck.cycles[0].rows[READ], deck.cycles[6].rows[READ]
    figures = Deck(rgnd_delays={first: order[0], second: order[1]}).measure()
    assert figures["rgnd_ns"] == pytest.approx(2.1, abs=0.01)
    assert figures["rgnd_row"] == (first if order[0] > order[1] else second)


@pytest.mark.parametrize("order", [(0.04, 0.07), (0.07, 0.04)])
def test_the_highest_unselected_wordline_is_taken_in_either_order(order):
    deck = Deck()
    a, b = deck.cycles[1].rows[READ], deck.cycles[4].rows[WRITE]
    figures = Deck(glitches=[(f"wwl{a}", 2, order[0]), (f"rwl{b}", 6, order[1])]).measure()
    assert figures["unselected_share"] == pytest.approx(0.07, abs=1e-4)
    assert figures["unselected_row"] == (a if order[0] > order[1] else b)


def test_a_wordline_that_stays_low_leaves_the_times_out():
    deck = Deck()
    row = deck.cycles[4].rows[WRITE]
    deck.traces[f"wwl{row}"][:] = 0
    deck.traces[rowdec.far(WRITE, row, WIRE)][:] = 0
    figures = deck.measure()
    assert "time_ns" not in figures and "write_time_ns" not in figures
    assert figures["errors"] >= 1 and figures["rises"] == 15


def test_a_wordline_too_slow_for_its_window_leaves_the_times_out():
    deck = Deck()
    row = deck.cycles[2].rows[READ]
    figures = Deck(delays={(READ, row): WINDOWS["high"] + 1}).measure()
    assert "time_ns" not in figures
    assert any(f"RWL[{row}]" in note for note in figures.notes)


def test_an_rgnd_that_stays_high_leaves_its_time_out():
    deck = Deck()
    row = deck.cycles[5].rows[READ]
    deck.traces[rowdec.rgnd_far(row, WIRE)][:] = SUPPLY
    figures = deck.measure()
    assert "rgnd_ns" not in figures and "time_ns" not in figures
    assert any(f"RGND of row {row}" in note for note in figures.notes)


def test_an_rgnd_that_rises_again_is_timed_from_its_last_fall():
    deck = Deck()
    cycle = deck.cycles[3]
    row = cycle.rows[READ]
    name = rowdec.rgnd_far(row, WIRE)
    deck.traces[name] = np.where((deck.t > cycle.fall - 1) & (deck.t < cycle.fall - 0.5), 0.5 * SUPPLY,
                                 deck.traces[name])
    figures = deck.measure()
    assert figures["rgnd_ns"] == pytest.approx(cycle.fall - 0.5 - cycle.rise - EDGE / 2, abs=0.02)
    assert figures["rgnd_row"] == row


def test_a_missing_waveform_fails():
    deck = Deck()
    del deck.traces[rowdec.far(READ, deck.group[3], WIRE)]
    with pytest.raises(MeasureError, match="no trace"):
        deck.measure()


@pytest.mark.parametrize("damage", ["nan", "short", "time"])
def test_a_garbled_waveform_fails(damage):
    deck = Deck()
    t = deck.t.copy()
    if damage == "nan":
        deck.traces["wwl5"] = deck.traces["wwl5"].copy()
        deck.traces["wwl5"][100] = math.nan
    elif damage == "short":
        deck.traces["rwl7"] = deck.traces["rwl7"][:-3]
    else:
        t[200], t[201] = t[201], t[200]
    with pytest.raises(MeasureError):
        deck.measure(t)


def test_a_trace_that_ends_early_fails():
    deck = Deck()
    cut = len(deck.t) // 2
    deck.t = deck.t[:cut]
    deck.traces = {name: v[:cut] for name, v in deck.traces.items()}
    with pytest.raises(MeasureError, match="not the cycles"):
        deck.measure()


def part(**values):
    base = {"unselected_share": 0.01, "unselected_side": 0, "unselected_row": 1, "rises": 16, "rgnd_falls": 8,
            "errors": 0, "write_time_ns": 1.0, "write_row": 2, "read_time_ns": 1.1, "read_row": 3, "rgnd_ns": 1.2,
            "rgnd_row": 4}
    base.update(values)
    return Figures(base)


@pytest.mark.parametrize("swap", [False, True])
def test_the_decks_are_combined_by_their_worst_in_either_order(swap):
    parts = [part(read_time_ns=2.5, read_row=9, unselected_share=0.02, unselected_row=7),
             part(rgnd_ns=3.5, rgnd_row=6, write_time_ns=1.4, write_row=11)]
    figures = rowdec.combine(parts[::-1] if swap else parts)
    assert figures["time_ns"] == 2.5 and figures["read_row"] == 9
    assert figures["write_time_ns"] == 1.4 and figures["write_row"] == 11
    assert figures["rgnd_ns"] == 3.5 and figures["rgnd_row"] == 6
    assert figures["unselected_share"] == 0.02 and figures["unselected_row"] == 7
    assert figures["rises"] == 32 and figures["rgnd_falls"] == 16


def test_a_deck_with_an_error_leaves_every_time_out():
    failed = Figures({key: value for key, value in part().items() if not key.endswith(("_ns", "_row"))}
                     | {"unselected_row": 1, "errors": 1}, notes=["RWL[3] does not reach half the supply"])
    figures = rowdec.combine([part(), failed])
    assert "time_ns" not in figures and "rgnd_ns" not in figures
    assert figures["errors"] == 1 and figures.notes


def test_a_missing_figure_of_a_deck_fails():
    broken = part()
    del broken["rgnd_ns"]
    with pytest.raises(MeasureError):
        rowdec.combine([part(), broken])


def test_the_bench_needs_a_decoder():
    class Stub:
        cell = "sram8t_vcg_tile"
    with pytest.raises(MeasureError, match="not one of"):
        rowdec.rowdec(Stub())


@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
@pytest.mark.parametrize("delay, fails", [(3.01, True), (2.99, False)])
def test_a_wordline_near_the_time_limit(kit_name, delay, fails):
    row = Deck().cycles[5].rows[WRITE]
    figures = Deck(delays={(WRITE, row): delay}).measure()
    assert figures["time_ns"] == pytest.approx(delay, abs=0.005)
    assert (figures["time_ns"] > limit(kit_name, "rowdec_time")) == fails


@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
@pytest.mark.parametrize("delay, fails", [(3.01, True), (2.99, False)])
def test_an_rgnd_near_the_time_limit(kit_name, delay, fails):
    row = Deck().cycles[2].rows[READ]
    figures = Deck(rgnd_delays={row: delay}).measure()
    assert figures["rgnd_ns"] == pytest.approx(delay, abs=0.005)
    assert (figures["rgnd_ns"] > limit(kit_name, "rowdec_rgnd")) == fails


@pytest.mark.parametrize("level, low", [(0.101, False), (0.099, True)])
def test_an_rgnd_that_settles_near_a_tenth_of_the_supply(level, low):
    deck = Deck()
    cycle = deck.cycles[4]
    name = rowdec.rgnd_far(cycle.rows[READ], WIRE)
    window = (deck.t > cycle.rise + 3) & (deck.t < cycle.fall + 1)
    deck.traces[name] = np.where(window, level * SUPPLY, deck.traces[name])
    figures = deck.measure()
    assert ("rgnd_ns" in figures) == low
