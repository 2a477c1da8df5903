import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from frieze_tile.array import LIVE, TAP, plan
from frieze_tile.build import vcg_family
from frieze_tile.errors import InputError
from frieze_tile.kits import load_kit
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.sizes import default_sizes_file, load_sizes
from frieze_tile.studies import foot
from frieze_tile.tracks import magic_sheet_ohms, sheet_ohms

CASES = Path(__file__).parent / "cases" / "foot"
SUPPLY = 0.9


# parser of the DC deck's output

def test_dc_figures_of_a_whole_log():
    found = foot.dc_figures((CASES / "dc_two.out").read_text(), 2, SUPPLY)
    assert found["rise_mv"] == pytest.approx(25.0)
    assert found["worst_cell"] == 1
    assert found["worst_ua"] == pytest.approx(8.0)
    assert found["current_ratio"] == pytest.approx(0.64)
    assert found["row_ua"] == pytest.approx(18.0)


@pytest.mark.parametrize("name", ["dc_missing.out", "dc_garbled.out"])
def test_dc_figures_fail_on_a_missing_or_garbled_log(name):
    with pytest.raises(SimulationError):
        foot.dc_figures((CASES / name).read_text(), 2, SUPPLY)


def test_dc_figures_fail_when_the_far_cell_lost_its_zero():
    text = (CASES / "dc_two.out").read_text().replace("vqb = 9.000000e-01", "vqb = 4.000000e-01")
    with pytest.raises(MeasureError):
        foot.dc_figures(text, 2, SUPPLY)


# results kept between sessions

def test_results_read_back(tmp_path):
    path = tmp_path / "results.csv"
    store = foot.Results(path)
    key = ("sky130A", "end", 16, 20, 2, "fs_m40", "ron")
    store.put(key, {"ron_ohm": 113.9})
    store.put(key[:-1] + ("restore",), {"restore_ns": math.inf})
    again = foot.Results(path)
    assert again.get(key) == {"ron_ohm": 113.9}
    assert math.isinf(again.get(key[:-1] + ("restore",))["restore_ns"])


def test_results_file_of_the_cases_reads():
    rows = foot.parse_results((CASES / "results_ok.csv").read_text())
    assert rows[("sky130A", "end", 16, 20, 2, "fs_m40", "ron")] == {"ron_ohm": 113.9}


@pytest.mark.parametrize("name", ["results_short.csv", "results_garbled.csv"])
def test_results_file_with_a_broken_row_fails(name, tmp_path):
    shutil.copy(CASES / name, tmp_path / "results.csv")
    with pytest.raises(InputError):
        foot.Results(tmp_path / "results.csv")


def test_results_file_without_its_header_fails():
    with pytest.raises(InputError):
        foot.parse_results("")


# criteria, each just past its limit on both sides

def test_read_ratio_criterion():
    assert foot.meets(foot.read_ratio(0.9001, 1.0))
    assert not foot.meets(foot.read_ratio(0.8999, 1.0))


def test_a_cell_that_does_not_read_fails_the_criterion():
    assert foot.read_ratio(3.0, math.inf) == 0.0
    with pytest.raises(MeasureError):
        foot.read_ratio(math.inf, 3.0)


def test_restore_criterion():
    assert foot.restored(3.999, 4.0)
    assert not foot.restored(4.001, 4.0)
    assert not foot.restored(math.inf, 4.0)


# worst-corner search

class Corner:
    def __init__(self, name):
        self.name = name


def search(values, passes=lambda v: v >= 6.0):
    """smallest() over finger counts 1 to 10 at two corners, with the figure of each corner given."""
    study = foot.Study.__new__(foot.Study)
    study.corners = (Corner("a"), Corner("b"))
    calls = []

    def figure(count, corner):
        calls.append(corner.name)
        return values[corner.name](count)
    return study.smallest(list(range(1, 11)), passes, figure, "min"), calls


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_search_bisects_at_the_worst_corner_of_either_name(first, second):
    values = {first: lambda n: float(n), second: lambda n: 4.0 + 0.2 * n}
    found, calls = search(values)
    assert found == 10
    assert calls[2] == second


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_search_checks_every_corner_again(first, second):
    # the second corner is worst at the largest count, but the first needs more fingers
    values = {first: lambda n: n / 1.5, second: lambda n: 5.8 + 0.03 * n}
    found, _ = search(values)
    assert found == 9


def test_search_gives_none_where_the_largest_fails():
    found, _ = search({"a": lambda n: float(n), "b": lambda n: 0.5 * n}, passes=lambda v: v >= 7.0)
    assert found is None


# waveforms

def ramp(t, start, seconds_per_volt):
    return SUPPLY - np.clip(t - start, 0, None) / seconds_per_volt


def test_read_figures_of_ramps():
    t = np.linspace(0, 10e-9, 1001)
    trace = {"rwl": np.clip((t - 1e-9) / 0.2e-9, 0, 1) * SUPPLY, "lone": ramp(t, 1.1e-9, 2e-9 / 0.9),
             "ideal": ramp(t, 1.1e-9, 2.2e-9 / 0.9), "qb_ideal": np.full_like(t, 0.8),
             "qb_far": np.full_like(t, 0.78), "rbl0": ramp(t, 1.1e-9, 2.5e-9 / 0.9),
             "rbl1": ramp(t, 1.1e-9, 3e-9 / 0.9), "rgnd0": np.full_like(t, 0.02), "rgnd1": np.full_like(t, 0.03)}
    found = foot.read_figures(t, trace, 2, SUPPLY)
    assert found["worst_read_cell"] == 1
    # RWL is at half the supply at 1.1 ns, and RBL falls 0.85 V from there to the read level
    assert found["lone_ns"] == pytest.approx(0.85 / 0.45, abs=0.01)
    assert found["ideal_ns"] == pytest.approx(0.85 * 2.2 / 0.9, abs=0.01)
    assert found["worst_ns"] == pytest.approx(0.85 / 0.3, abs=0.01)
    assert found["read_ratio"] == pytest.approx(2.2 / 3, abs=0.01)
    assert found["swing_ratio"] == pytest.approx(2 / 2.2, abs=0.01)
    assert found["qb_far_mv"] == pytest.approx(780)


@pytest.mark.parametrize("missing", ["lone", "ideal"])
def test_read_figures_fail_when_a_lone_cell_does_not_read(missing):
    t = np.linspace(0, 10e-9, 1001)
    trace = {"rwl": np.clip((t - 1e-9) / 0.2e-9, 0, 1) * SUPPLY, "lone": ramp(t, 1.1e-9, 2e-9 / 0.9),
             "ideal": ramp(t, 1.1e-9, 2e-9 / 0.9), "qb_ideal": np.full_like(t, 0.8), "qb_far": np.full_like(t, 0.8),
             "rbl0": ramp(t, 1.1e-9, 2e-9 / 0.9), "rgnd0": np.full_like(t, 0.02)}
    trace[missing] = np.full_like(t, SUPPLY)
    with pytest.raises(MeasureError):
        foot.read_figures(t, trace, 1, SUPPLY)


def test_restore_figures():
    t = np.linspace(0, 10e-9, 2001)
    rwl = SUPPLY - np.clip((t - 1e-9) / 0.2e-9, 0, 1) * SUPPLY
    rgnd = np.where(t < 1.1e-9, 0.03, SUPPLY - (SUPPLY - 0.03) * np.exp(-np.clip(t - 1.1e-9, 0, None) / 0.5e-9))
    found = foot.restore_figures(t, {"rwl": rwl, "rgnd0": rgnd}, 1, SUPPLY)
    assert found["restore_ns"] == pytest.approx(0.5 * math.log((SUPPLY - 0.03) / 0.005), abs=0.02)

    held = foot.restore_figures(t, {"rwl": rwl, "rgnd0": np.minimum(rgnd, SUPPLY - 0.01)}, 1, SUPPLY)
    assert math.isinf(held["restore_ns"])

    with pytest.raises(MeasureError):
        foot.restore_figures(t, {"rwl": rwl, "rgnd0": np.full_like(t, SUPPLY)}, 1, SUPPLY)


# hand calculation and inputs of the kit

def test_hand_rise():
    wire = (("rgnd_f0", "rgnd0", 1.0), ("rgnd0", "rgnd1", 2.0))
    assert foot.hand_rise_mv(100.0, wire, [10.0, 10.0], ("rgnd_f0",)) == pytest.approx(2.04)
    with pytest.raises(MeasureError):
        foot.hand_rise_mv(100.0, wire, [10.0, 10.0], ("rgnd_f0", "rgnd_f1"))


def test_magic_sheet_resistance():
    assert magic_sheet_ohms(CASES / "magic_ok.tech", "allm1") == pytest.approx(0.125)
    with pytest.raises(InputError):
        magic_sheet_ohms(CASES / "magic_no_style.tech", "allm1")
    with pytest.raises(InputError):
        magic_sheet_ohms(CASES / "magic_ok.tech", "allm5")
    with pytest.raises(InputError):
        magic_sheet_ohms(CASES / "missing.tech", "allm1")


@pytest.mark.parametrize("kit_name, ohms", [("sky130A", 0.125), ("ihp-sg13g2", 0.088)])
def test_kit_sheet_resistance(kit_name, ohms):
    assert sheet_ohms(load_kit(kit_name)) == pytest.approx(ohms)


@pytest.mark.parametrize("option", ["end", "taps"])
def test_row_wire_spans_the_row(option):
    kit = load_kit("sky130A")
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    row = foot.row_of(kit, sizes, 16, option, 0.125, 1690)
    lib, fp, cells, _ = vcg_family(kit, sizes)
    layout = plan(lib, fp, cells["sram8t_vcg_cell"], cells["sram8t_vcg_tap"], 1, 16, "row")
    centres = [x + row.cell_nm / 2 for kind, x, _ in layout.columns if kind == LIVE]
    ends = [-row.foot_nm / 2, centres[-1]] if option == "end" else [layout.columns[0][1], layout.columns[-1][1]]
    if option == "taps":
        ends = [ends[0] + cells["sram8t_vcg_tap"].width / 2, ends[1] + cells["sram8t_vcg_tap"].width / 2]
    assert sum(ohms for _, _, ohms in row.wire) == pytest.approx(0.125 * (ends[1] - ends[0]) / 1690)
    assert {name for a, b, _ in row.wire for name in (a, b)} == {f"rgnd{k}" for k in range(16)} | set(row.feet)
    assert len(row.feet) == (1 if option == "end" else len([c for c in layout.columns if c[0] == TAP]))
