import numpy as np
import pytest

from cases.plant_edges import VDD, arc_file, edge
from frieze_tile.build import SLICE_SEGMENT, array_plan
from frieze_tile.errors import InputError
from frieze_tile.liberty import characterise, compare, library, measure, reader
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.timing import Timing

SLEWS = (0.03, 0.12, 0.48)
LOADS = (0.001, 0.008, 0.032)
TIMING = Timing(edge_ns=0.2, write_pulse_ns=2, write_to_read_ns=25, precharge_min_ns=4, read_end_max_ns=50)


def test_a_rising_input_and_a_falling_output_give_the_hand_delay_and_slew():
    t = np.linspace(0.0, 10.0, 10001)
    vin, vout = edge(t, 1.0, 1.2, True), edge(t, 1.5, 3.5, False)
    # input at half the supply at 1.1 ns, output at 2.5 ns; the output passes 80% at 1.9 ns and 20% at 3.1 ns
    assert measure.delay(t, vin, vout, VDD, True, False) == pytest.approx(1.4, abs=1e-6)
    assert measure.slew(t, vout, VDD, False) == pytest.approx(1.2, abs=1e-6)


def test_a_falling_input_and_a_rising_output_give_the_hand_delay_and_slew():
    t = np.linspace(0.0, 10.0, 10001)
    vin, vout = edge(t, 2.0, 2.4, False), edge(t, 2.1, 2.6, True)
    assert measure.delay(t, vin, vout, VDD, False, True) == pytest.approx(0.15, abs=1e-6)
    assert measure.slew(t, vout, VDD, True) == pytest.approx(0.3, abs=1e-6)


def test_an_output_in_the_wrong_sense_gives_no_delay():
    t = np.linspace(0.0, 10.0, 1001)
    vin, vout = edge(t, 1.0, 1.2, True), edge(t, 1.5, 3.5, True)
    with pytest.raises(MeasureError):
        measure.delay(t, vin, vout, VDD, True, False)


def test_an_output_edge_before_the_input_is_not_taken():
    t = np.linspace(0.0, 10.0, 1001)
    vin, vout = edge(t, 3.0, 3.2, True), edge(t, 1.0, 1.5, False)
    with pytest.raises(MeasureError):
        measure.delay(t, vin, vout, VDD, True, False)


def test_an_output_that_stops_short_of_the_far_threshold_has_no_slew():
    t = np.linspace(0.0, 10.0, 1001)
    vout = np.interp(t, [1.0, 3.0], [VDD, 0.25])
    with pytest.raises(MeasureError):
        measure.slew(t, vout, VDD, False)


def test_ramp_time_is_the_slew_over_the_threshold_share():
    assert measure.ramp_time(0.12) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        measure.ramp_time(0.0)


def test_charge_of_a_constant_current():
    t = np.linspace(0.0, 1e-8, 101)
    assert measure.charge(t, np.full_like(t, 2e-6), 1e-9, 3e-9) == pytest.approx(4e-15)
    with pytest.raises(MeasureError):
        measure.charge(t, np.full_like(t, 2e-6), 1e-9, 2e-8)


def table():
    values = np.add.outer(np.array(SLEWS), 10 * np.array(LOADS)) + 0.5
    return library.Table(SLEWS, LOADS, values)


def test_table_interpolates_inside_the_grid():
    assert table().at(0.12, 0.008) == pytest.approx(0.12 + 0.08 + 0.5)
    assert table().at(0.075, 0.02) == pytest.approx(0.075 + 0.2 + 0.5)


@pytest.mark.parametrize("slew, load", [(0.48 * 1.001, 0.008), (0.12, 0.032 * 1.001), (0.03 * 0.999, 0.001)])
def test_a_point_just_past_the_grid_fails(slew, load):
    with pytest.raises(InputError):
        table().at(slew, load)


def test_a_table_with_a_missing_or_negative_value_fails():
    with pytest.raises(InputError):
        library.Table(SLEWS, LOADS, [[1, 2, 3], [4, 5, 6]])
    with pytest.raises(InputError):
        library.Table(SLEWS, LOADS, [[1, 2, 3], [4, 5, 6], [7, -8, 9]])


def test_slowest_takes_the_greater_value_in_either_order():
    low = library.Table(SLEWS, LOADS, np.full((3, 3), 1.0))
    high = library.Table(SLEWS, LOADS, np.full((3, 3), 1.0))
    high.values[1, 2] = 2.0
    for order in ((low, high), (high, low)):
        merged = characterise.slowest(list(order))
        assert merged.values[1, 2] == 2.0
        assert merged.values[0, 0] == 1.0


@pytest.mark.parametrize("passed, expected", [([False, False, True, True], (2, 3)),
                                              ([False, True, False, True], (3, 4))])
def test_boundary_is_the_last_failure(passed, expected):
    assert characterise.boundary([1, 2, 3, 4], passed, "write") == expected


@pytest.mark.parametrize("passed", [[True, True, True], [False, False, False]])
def test_boundary_outside_the_sweep_fails(passed):
    with pytest.raises(MeasureError):
        characterise.boundary([1, 2, 3], passed, "write")


class Planted:
    """A job whose decks are not simulated: each run's wrdata file is planted instead."""

    def __init__(self, folder, plant):
        self.folder, self.plant = folder, plant
        self.supply = VDD
        self.cell, self.rows, self.cols = "sram8t_col16", 16, 1
        self.timing = TIMING
        self.corner = library.Corner("tt_27", "tt", VDD, 27)

    def levels(self, **overrides):
        return characterise.Job.levels(self, **overrides)

    def deck(self, name, title, waves, runs, ic="", loads=(), stops=False, nodeset=""):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for run in runs:
            file = run["output"].split()[1]
            self.plant(folder / file, run)
        return folder


def planted_read(delay_per_pf):
    """A read whose output falls 0.5 ns plus delay_per_pf times the load after the input ramp."""
    def plant(path, run):
        load = float(run["alter"][1].split()[-1]) * 1e12
        wave = [float(x) for x in run["alter"][0].split("[ ")[1].split(" ]")[0].split()]
        t0, t1 = wave[2] * 1e9, wave[4] * 1e9
        middle = (t0 + t1) / 2 + 0.5 + delay_per_pf * load
        arc_file(path, (t0, t1), (middle - 0.5, middle + 0.5))
    return plant


def test_arc_tables_read_planted_edges(tmp_path):
    job = Planted(tmp_path, planted_read(10.0))
    delay, slew = characterise.arc_tables(job, "read", "read", "RWL[0]", "RBL[0]", {}, "", False, True)
    expected = 0.5 + 10.0 * np.array(LOADS)
    for i in range(len(SLEWS)):
        assert delay.values[i] == pytest.approx(expected, abs=1e-3)
        assert slew.values[i] == pytest.approx(0.6, abs=1e-3)


def test_arc_tables_fail_on_a_missing_output(tmp_path):
    def plant(path, run):
        if "arc_1_1" not in str(path):
            planted_read(10.0)(path, run)
    with pytest.raises(SimulationError):
        characterise.arc_tables(Planted(tmp_path, plant), "read", "read", "RWL[0]", "RBL[0]", {}, "", False, True)


def test_arc_tables_fail_on_a_garbled_output(tmp_path):
    def plant(path, run):
        planted_read(10.0)(path, run)
        if "arc_2_0" in str(path):
            text = path.read_text().splitlines()
            text[100] = text[100].replace("e", "x", 1)
            path.write_text("\n".join(text) + "\n")
    with pytest.raises(SimulationError):
        characterise.arc_tables(Planted(tmp_path, plant), "read", "read", "RWL[0]", "RBL[0]", {}, "", False, True)


def test_arc_tables_fail_on_an_output_that_never_falls(tmp_path):
    def plant(path, run):
        arc_file(path, (0.2, 0.3), (1.0, 2.0), out_rising=True)
    with pytest.raises(MeasureError):
        characterise.arc_tables(Planted(tmp_path, plant), "read", "read", "RWL[0]", "RBL[0]", {}, "", False, True)


def cell(rows=2):
    t = table()
    return library.Cell(name="sram8t_col16", rows=rows, cols=1, area=100.0,
                        corner=library.Corner("tt_27", "tt", VDD, 27), read={r: (t, t) for r in range(rows)},
                        precharge=(t, t), setup={(p, e): 0.3 for p in ("WBL", "WBLB") for e in ("rise", "fall")},
                        hold={(p, e): -0.2 for p in ("WBL", "WBLB") for e in ("rise", "fall")},
                        pulse={"WWL": 2.0, "RWL": 5.0, "PRE_N": 4.0},
                        capacitance={"WWL": 0.005, "RWL": 0.003, "WBL": 0.05, "WBLB": 0.05, "PRE_N": 0.01},
                        leakage={"PRE_N": 1.8, "!PRE_N": 1.9},
                        rules={"write_to_read_ns": 25.0, "precharge_min_ns": 4.0}, header=["planted"])


def test_written_liberty_reads_back_its_tables():
    text = library.liberty_text(cell())
    top = reader.parse(text)
    found = reader.arcs(top.one("cell", "sram8t_col16"))
    assert sorted(found) == [("PRE_N", "RBL[0]"), ("RWL[0]", "RBL[0]"), ("RWL[1]", "RBL[0]")]
    slews, loads, values = found[("RWL[1]", "RBL[0]")]["cell_fall"]
    assert slews == list(SLEWS) and loads == list(LOADS)
    assert values == pytest.approx(table().values)
    assert top.one("cell").attributes["precharge_min_ns"] == "4"


def test_json_round_trip_keeps_every_figure():
    again = library.from_json(library.to_json(cell()))
    assert library.liberty_text(again) == library.liberty_text(cell())


@pytest.mark.parametrize("cut", [-2, -40, 200])
def test_a_cut_or_garbled_liberty_fails(cut):
    text = library.liberty_text(cell())
    broken = text[:cut] if cut < 0 else text[:cut] + "{{" + text[cut:]
    with pytest.raises(InputError):
        reader.arcs(reader.parse(broken).one("cell", "sram8t_col16"))


def test_a_table_with_too_few_values_fails():
    text = library.liberty_text(cell()).replace('"0.54, 0.61, 0.85"', '"0.54, 0.61"', 1)
    assert text != library.liberty_text(cell())
    with pytest.raises(InputError):
        reader.arcs(reader.parse(text).one("cell", "sram8t_col16"))


def test_comments_strings_and_continued_lines_are_read():
    top = reader.parse('/* a */ library (x) {\n  a : "1, 2" ;\n  b (1, \\\n 2) ;\n  g (y) { c : 3 ; }\n}\n')
    assert top.attributes == {"a": "1, 2", "b": ["1", "2"]}
    assert top.groups[0].kind == "g" and top.groups[0].attributes == {"c": "3"}


# Liberty comments are /* */ only, and a complex attribute ends with a semicolon
GARBLED = {
    "line comment": ("library (x) {\n  a : 1 ;\n  // b\n}\n", "line 3"),
    "complex attribute without semicolon": ("library (x) {\n  b (1, 2)\n}\n", "line 3"),
    "brace in an argument list": ("library (x) {\n  b (1 { 2) ;\n}\n", "line 2"),
    "attribute without a value": ("library (x) {\n  a : ;\n}\n", "line 2"),
    "not a library": ("cell (x) {\n}\n", "line 1"),
    "text after the library": ("library (x) {\n}\n}\n", "line 3"),
    "cut short": ("library (x) {\n  a : 1 ;\n", "ends"),
    "empty": ("/* nothing */\n", "empty"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_liberty_text_fails_at_its_line(name):
    text, where = GARBLED[name]
    with pytest.raises(InputError, match=where):
        reader.parse(text)


@pytest.mark.parametrize("table_ns, fresh_ns, ok", [(1.0499, 1.0, True), (1.0506, 1.0, False), (0.9494, 1.0, False),
                                                    (0.0119, 0.010, True), (0.0121, 0.010, False)])
def test_compare_bound_is_five_percent_or_two_ps(table_ns, fresh_ns, ok):
    assert compare.within(table_ns, fresh_ns) is ok


def test_compare_goes_round_the_grid():
    points = {compare.grid_point(k, SLEWS, LOADS) for k in range(9)}
    assert len(points) == 9


def test_corners_come_from_the_locked_limits_file():
    corners = characterise.corners_of("sky130A")
    assert len(corners) == 15
    assert corners["ss_m40"] == library.Corner("ss_m40", "ss", 0.9, -40.0)
    assert characterise.corners_of("ihp-sg13g2")["ff_125"].vdd == 0.8


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = 'tt'\n", "kind = "])
def test_a_limits_file_without_whole_corners_fails(tmp_path, text):
    (tmp_path / "sram8t_sky130.limits.toml").write_text(text)
    with pytest.raises(InputError):
        characterise.corners_of("sky130A", tmp_path)


def test_a_cell_that_is_not_an_array_has_no_dimensions():
    assert characterise.dimensions("sram8t_array_12x8") == (12, 8)
    with pytest.raises(InputError):
        characterise.dimensions("sram8t_tile")


def test_legal_and_start_name_every_row_and_column():
    from frieze_tile.liberty import config
    text = config.legal(3, 2)
    assert text == ("(PRE_N | !(RWL[0] | RWL[1] | RWL[2])) & (WBL[0] ^ WBLB[0]) & (WBL[1] ^ WBLB[1]) & "
                    "!((WWL[0] & RWL[0]) | (WWL[1] & RWL[1]) | (WWL[2] & RWL[2]))")
    assert config.start(1, 2) == '{q_r0_c1 = "0", qb_r0_c1 = "vdd", q_r0_c2 = "0", qb_r0_c2 = "vdd"}'


@pytest.mark.parametrize("kind, value, expected", [("setup", 1, "rise"), ("setup", 0, "fall"),
                                                   ("hold", 1, "fall"), ("hold", 0, "rise")])
def test_a_setup_takes_the_edge_that_brings_the_value_and_a_hold_the_one_that_takes_it(kind, value, expected):
    assert characterise.edge_of(kind, value) == expected


def crossings(text, level):
    points = [float(x) for x in text.split()]
    times, values = points[0::2], points[1::2]
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if min(v0, v1) < level < max(v0, v1):
            found.append((1e9 * (t0 + (t1 - t0) * (level - v0) / (v1 - v0)), v1 > v0))
    return found


def test_a_fresh_read_writes_its_zero_and_precharges_before_rwl_rises(tmp_path):
    job = Planted(tmp_path, None)
    tables = {"cell_fall": (list(SLEWS), list(LOADS), table().values)}
    [(key, kind, point, waves, in_rising, out_rising, start)] = compare.plan(job, {("RWL[3]", "RBL[0]"): tables})
    wwl = crossings(waves["WWL[3]"], VDD / 2)
    pre_n = crossings(waves["PRE_N"], VDD / 2)
    assert [rising for _, rising in wwl] == [True, False]
    assert [rising for _, rising in pre_n] == [False, True]
    assert wwl[1][0] < pre_n[0][0] < pre_n[1][0] < start
    assert crossings(waves["WBL[0]"], VDD / 2)[0][0] < wwl[0][0]
    assert start - wwl[1][0] >= TIMING.write_to_read_ns
    assert start - pre_n[1][0] == pytest.approx(characterise.READ_WAIT_NS + TIMING.edge_ns / 2)
    assert (in_rising, out_rising) == (True, False)


def test_a_fresh_precharge_starts_after_the_read_has_ended():
    job = Planted(None, None)
    tables = {"cell_rise": (list(SLEWS), list(LOADS), table().values)}
    [(key, kind, point, waves, in_rising, out_rising, start)] = compare.plan(job, {("PRE_N", "RBL[0]"): tables})
    rwl = crossings(waves["RWL[0]"], VDD / 2)
    assert [rising for _, rising in rwl] == [True, False]
    assert rwl[1][0] - rwl[0][0] == pytest.approx(compare.DISCHARGE_NS)
    assert rwl[1][0] < start
    assert (in_rising, out_rising) == (False, True)


def test_a_fresh_run_of_an_unknown_arc_fails():
    tables = {"cell_rise": (list(SLEWS), list(LOADS), table().values)}
    with pytest.raises(InputError):
        compare.plan(Planted(None, None), {("WWL[0]", "RBL[0]"): tables})


@pytest.mark.parametrize("start, delay, slew, stop", [
    # 35 + 3 * (0.6 + 0.005 + 1) = 39.815 ns, the stop at which ngspice failed, ends at 39.9 ns
    (35.0, 0.6, 0.005, 39.9),
    # a stop on the grid stays, and one just past it goes to the next step
    (35.0, 0.7, 0.0, 40.1),
    (35.0, 0.7, 0.001, 40.2),
])
def test_a_fresh_run_stops_on_the_grid_after_the_watch(start, delay, slew, stop):
    found = compare.stop_time(start, delay, slew)
    assert found == pytest.approx(stop, abs=1e-9)
    assert found >= start + compare.WATCH * (delay + slew + 1.0) - 1e-9


def test_a_sampled_comparison_takes_the_read_and_the_precharge_of_one_column():
    tables = {"cell_fall": (list(SLEWS), list(LOADS), table().values)}
    arcs = {(f"RWL[{r}]", f"RBL[{c}]"): tables for r in range(12) for c in range(8)}
    arcs.update({("PRE_N", f"RBL[{c}]"): tables for c in range(8)})
    assert sorted(compare.sample(arcs, 3)) == [("PRE_N", "RBL[3]"), ("RWL[0]", "RBL[3]")]
    entries = compare.plan(Planted(None, None), compare.sample(arcs, 3), compare.MIDDLE)
    assert [entry[2] for entry in entries] == [compare.MIDDLE] * 2


def test_a_sampled_comparison_of_a_liberty_without_the_arc_fails():
    tables = {"cell_fall": (list(SLEWS), list(LOADS), table().values)}
    with pytest.raises(InputError, match="PRE_N to RBL"):
        compare.sample({("RWL[0]", "RBL[4]"): tables}, 4)


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
@pytest.mark.parametrize("rows, cols, column", [(8, 8, 3), (12, 8, 3), (13, 9, 2), (16, 16, 8)])
def test_the_sampled_column_has_a_tap_strip_beside_its_rbl(kit, rows, cols, column):
    assert compare.beside_tap(kit, rows, cols) == column
    columns = array_plan(kit, rows, cols).columns
    place = next(k for k, (kind, _, index) in enumerate(columns) if index == column)
    assert columns[place + 1][0] == "tap"


@pytest.mark.parametrize("cell_name, column", [("sram8t_array_16x16", "sram8t_slice_16"),
                                               ("sram8t_array_13x9", "sram8t_slice_13"),
                                               ("sram8t_array_12x8", "sram8t_slice_12"),
                                               ("sram8t_array_8x8", "sram8t_slice_8"),
                                               ("sram8t_col16", "sram8t_col16")])
def test_every_array_is_characterised_on_the_slice_of_its_row_count(cell_name, column):
    assert characterise.column_of(cell_name) == column


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_the_first_live_column_of_a_slice_has_a_tap_strip_beside_its_rbl(kit):
    kinds = [kind for kind, _, _ in array_plan(kit, 16, 2, SLICE_SEGMENT).columns]
    assert kinds == ["tap", "dummy", "live", "tap", "live", "dummy", "tap"]


@pytest.mark.parametrize("stop, expected", [(39.815, 39.9), (40.0, 40.0), (40.0001, 40.1)])
def test_every_transient_stops_on_the_grid(stop, expected):
    run = characterise.transient("out.txt", ["v(a)"], 0.01, stop, 0.05)
    assert run["analysis"].split()[2] == f"{expected * 1e-9:.6g}"


def test_a_cell_is_assembled_from_its_column_and_its_own_pins(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "area_um2", lambda gds: 123.0)
    job = Planted(tmp_path, None)
    job.cell, job.rows, job.cols, job.access_ns = "sram8t_array_12x8", 12, 8, 5.0
    slow, fast = table(), table()
    fast.values = fast.values / 2
    column = {"read_r0_c0": (fast, fast), "read_r11_c0": (slow, slow), "precharge": (fast, slow),
              "write0": {"setup": 0.1, "hold": -0.1}, "write1": {"setup": 0.2, "hold": -0.2}}
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    job.kit = type("Kit", (), {"name": "nokit"})()
    result = characterise.assemble(job, column, {"capacitance": {"WWL": 0.01}, "leakage": {"PRE_N": 3.0}})
    assert result.rows == 12 and result.cols == 8 and set(result.read) == set(range(12))
    assert result.read[5][0].values == pytest.approx(slow.values)
    assert result.setup[("WBL", "rise")] == 0.2 and result.setup[("WBL", "fall")] == 0.1
    assert result.hold[("WBL", "fall")] == -0.2 and result.hold[("WBLB", "rise")] == -0.2
    assert result.capacitance == {"WWL": 0.01} and result.area == 123.0


def planted_fresh(delay, slew):
    """Fresh runs whose output crosses half the supply delay ns after the input does, with slew ns
    between 20% and 80%, read off the input's own ramp in the run."""
    def plant(path, run):
        pin = run["output"].split()[2][2:-1]
        wave = next(line for line in run["alter"] if line.startswith(f"alter @v{pin}[pwl]"))
        points = [float(x) * 1e9 for x in wave.split("[ ")[1].split(" ]")[0].split()]
        times, levels = points[0::2], points[1::2]
        k = next(k for k in range(len(levels) - 1, 0, -1) if levels[k] != levels[k - 1])
        t0, t1 = times[k - 1], times[k]
        middle = (t0 + t1) / 2 + delay
        span = slew / 0.6
        arc_file(path, (t0, t1), (middle - span / 2, middle + span / 2), in_rising=levels[k] > levels[k - 1],
                 out_rising=levels[k] < levels[k - 1], stop=float(run["analysis"].split()[2]) * 1e9)
    return plant


@pytest.mark.parametrize("delay, ok", [(0.70, True), (0.70 * 1.06, False), (0.70 / 1.06, False)],
                         ids=["equal", "slower", "faster"])
def test_a_sampled_comparison_judges_both_arcs_of_its_column(tmp_path, monkeypatch, delay, ok):
    job = Planted(tmp_path, planted_fresh(delay, 0.70))
    job.rows, job.cols = 8, 8
    values = np.full((3, 3), 0.70)
    fall = {kind: (list(SLEWS), list(LOADS), values) for kind in ("cell_fall", "fall_transition")}
    rise = {kind: (list(SLEWS), list(LOADS), values) for kind in ("cell_rise", "rise_transition")}
    arcs = {("RWL[0]", "RBL[3]"): fall, ("PRE_N", "RBL[3]"): rise, ("RWL[0]", "RBL[0]"): fall}
    monkeypatch.setattr(compare, "arcs_of", lambda *args: arcs)
    lines = compare.compare(job, tmp_path / "case.lib", sampled=3)
    assert [text.split(" at ")[0] for text, _ in lines] == [
        "PRE_N to RBL[3] cell_rise", "PRE_N to RBL[3] rise_transition",
        "RWL[0] to RBL[3] cell_fall", "RWL[0] to RBL[3] fall_transition"]
    assert [good for _, good in lines] == [ok, True, ok, True]


def written_model(setup_ns, hold_ns, needed_ns):
    """A planted cell that takes a write when the new data crosses half the supply setup_ns or more
    before WWL falls through it, leaves hold_ns or more after, and stays needed_ns or more in all;
    each write's q and qb are read off the waves of its run."""
    def levels(run, port):
        wave = next(line for line in run["alter"] if line.startswith(f"alter @v{port}[pwl]"))
        points = [float(x) for x in wave.split("[ ")[1].split(" ]")[0].split()]
        return [t * 1e9 for t in points[0::2]], points[1::2]

    def plant(path, run):
        times, volts = levels(run, "wbl_0")
        wwl_times, wwl_volts = levels(run, "wwl_0")
        fall = [t for t, _ in half_crossings(wwl_times, wwl_volts)][1]
        found = half_crossings(times, volts)
        arrive = found[0][0]
        leave = found[1][0] if len(found) > 1 else float("inf")
        value = found[0][1]
        taken = arrive <= fall - setup_ns and leave >= fall + hold_ns and leave - arrive >= needed_ns
        q = float(value) if taken else float(not value)
        t = np.linspace(0.0, 1e-8, 11)
        np.savetxt(path, np.column_stack([t, np.full_like(t, q * VDD), t, np.full_like(t, (1 - q) * VDD)]))
    return plant


def half_crossings(times, volts):
    """(ns, rising) where a pwl wave crosses half the supply."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if min(v0, v1) < VDD / 2 <= max(v0, v1) and v0 != v1:
            found.append((t0 + (t1 - t0) * (VDD / 2 - v0) / (v1 - v0), v1 > v0))
    return found


@pytest.mark.parametrize("hold", [None, 0.4, 0.05, -0.05])
def test_the_data_crosses_half_the_supply_at_its_setup_and_hold(hold):
    points = characterise.data_points(3.1, 0.2, 0.0, VDD, 0.25, hold)
    times, volts = zip(*points)
    assert all(b > a for a, b in zip(times, times[1:]))
    assert max(volts) == VDD and volts[0] == volts[-1] or hold is None
    found = half_crossings(times, volts)
    assert found[0][0] == pytest.approx(3.1 - 0.25) and found[0][1]
    if hold is None:
        assert len(found) == 1
    else:
        assert len(found) == 2 and not found[1][1]
        assert found[1][0] == pytest.approx(3.1 + hold)


def test_a_data_window_shorter_than_an_edge_fails():
    with pytest.raises(InputError):
        characterise.data_points(3.1, 0.2, VDD, 0.0, 0.25, -0.06)


@pytest.mark.parametrize("value", [0, 1])
def test_the_hold_is_searched_with_the_data_arriving_at_the_setup(tmp_path, value):
    # the cell needs the data 0.4 ns in all: more than its least setup and hold, 0.3 and -0.2 ns,
    # add up to, so a hold taken with the data present from the start would be 0.3 ns short
    job = Planted(tmp_path, written_model(0.3, -0.2, 0.4))
    found = characterise.constraints(job, 0, 0, value)
    step = (characterise.SETUP_SPAN[1] - characterise.SETUP_SPAN[0]) / (characterise.COARSE - 1) / (
        characterise.FINE - 1)
    assert 0.3 - 1e-9 <= found["setup"] <= 0.3 + step
    assert 0.4 - found["setup"] <= found["hold"] <= 0.4 - found["setup"] + 0.01
    # data valid from the setup to the hold is written, and a hold 0.01 ns shorter is not
    plant = written_model(0.3, -0.2, 0.4)
    assert characterise.writes(Planted(tmp_path / "again", plant), 0, 0, value,
                               [(found["setup"], found["hold"]), (found["setup"], found["hold"] - 0.01)],
                               "check", "check") == [True, False]


def test_a_hold_that_a_window_of_one_edge_meets_is_that_window(tmp_path):
    job = Planted(tmp_path, written_model(0.3, -0.2, 0.0))
    found = characterise.constraints(job, 0, 0, 1)
    assert found["hold"] == pytest.approx(TIMING.edge_ns - found["setup"])


def test_a_setup_that_leaves_no_hold_to_search_fails():
    job = Planted(None, None)
    with pytest.raises(MeasureError):
        characterise.hold_span(job, TIMING.edge_ns - characterise.HOLD_LATEST)


def test_a_missing_write_result_fails(tmp_path):
    job = Planted(tmp_path, lambda path, run: None)
    with pytest.raises(SimulationError):
        characterise.writes(job, 0, 0, 1, [(0.3, None)], "write", "write")


def test_a_garbled_write_result_fails(tmp_path):
    job = Planted(tmp_path, lambda path, run: path.write_text("0 0.9 0 nonsense\n1e-9 0.9 1e-9 0\n"))
    with pytest.raises(SimulationError):
        characterise.writes(job, 0, 0, 1, [(0.3, None)], "write", "write")


def stated_liberty(path, setup, hold):
    """A Liberty of one column cell stating setup[value] and hold[value] for writing value."""
    c = cell()
    c.setup = {("WBL", "rise"): setup[1], ("WBLB", "fall"): setup[1], ("WBL", "fall"): setup[0],
               ("WBLB", "rise"): setup[0]}
    c.hold = {("WBL", "fall"): hold[1], ("WBLB", "rise"): hold[1], ("WBL", "rise"): hold[0],
              ("WBLB", "fall"): hold[0]}
    path.write_text(library.liberty_text(c))
    return path


def test_the_checks_pair_each_hold_with_the_setup_of_its_value(tmp_path):
    job = Planted(tmp_path, None)
    job.rows = 2
    path = stated_liberty(tmp_path / "case.lib", {0: 0.35, 1: 0.3}, {0: 0.1, 1: 0.05})
    assert compare.constraint_cases(job, path) == [("setup", 0, 0.35, None), ("setup", 1, 0.3, None),
                                                   ("hold", 0, 0.35, 0.1), ("hold", 1, 0.3, 0.05)]


@pytest.mark.parametrize("stated, ok", [(0.1, True), (0.1 - 0.01, False), (0.1 + compare.LEAST_SHORTER_NS + 0.01, False)],
                         ids=["at the limit", "just short", "loose"])
def test_a_hold_check_passes_only_at_a_tight_hold_with_the_data_arriving_at_the_setup(tmp_path, stated, ok):
    job = Planted(tmp_path, written_model(0.3, -0.2, 0.4))
    text, good = compare.constraint_check(job, "hold", 1, 0.3, stated)
    assert good == ok
    assert "valid only from the stated setup of 0.3 ns" in text


@pytest.mark.parametrize("hold, needed, ok", [(-0.1, 0.0, True), (-0.25, 0.0, True), (-0.25, 0.4, False),
                                              (-0.1, 0.4, False)],
                         ids=["one edge, written", "shorter, written", "shorter, needs more", "one edge, needs more"])
def test_a_hold_check_of_a_window_of_one_edge_or_less_writes_both_windows_that_cover_it(tmp_path, hold, needed, ok):
    job = Planted(tmp_path, written_model(0.3, -0.3, needed))
    text, good = compare.constraint_check(job, "hold", 0, 0.3, hold)
    assert good == ok
    assert "no shorter hold can be drawn" in text


@pytest.mark.parametrize("stated, ok", [(0.3, True), (0.29, False), (0.3 / (1 - compare.SHORTER) + 0.01, False)],
                         ids=["at the limit", "just short", "loose"])
def test_a_setup_check_passes_only_at_a_tight_setup(tmp_path, stated, ok):
    job = Planted(tmp_path, written_model(0.3, -0.2, 0.4))
    assert compare.constraint_check(job, "setup", 0, stated, None)[1] == ok


def test_a_check_of_an_unknown_constraint_fails(tmp_path):
    with pytest.raises(InputError):
        compare.constraint_check(Planted(tmp_path, None), "recovery", 0, 0.3, None)


@pytest.mark.parametrize("found, expected", [(0.24999999999999994, 0.25), (5.551115123125783e-17, 0.0),
                                             (-0.00078125, -0.0007), (0.0132813, 0.0133), (0.25000001, 0.2501)])
def test_a_stated_constraint_is_rounded_up_onto_its_grid(found, expected):
    assert characterise.stated(found) == pytest.approx(expected, abs=1e-12)
