import re

import pytest

from frieze_tile.benches import pattern
from frieze_tile.benches.access import access_limit_ns
from frieze_tile.build import ARRAYS
from frieze_tile.errors import InputError
from frieze_tile.kits import KITS, load_kit
from frieze_tile.netlist import array_ports
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing
from frieze_tile.views.verilog import Event, VerilogError, edges, pwl_events, samples, simulate, write_verilog
# imported under another name, so that pytest does not collect it
from frieze_tile.views.verilog import testbench as bench_text

ROWS, COLS = 8, 8
ARRAY = "sram8t_array_8x8"
WORD = 0b10100101
OTHER = 0b01101100
# a rule's limit is passed by this much, either way
STEP = 0.01
ALL_X = "x" * COLS


def bits(word):
    return f"{word:0{COLS}b}"


def inverse(word):
    return ~word & (2 ** COLS - 1)


class Model:
    """The Verilog views of one kit and the rules they were written from."""

    def __init__(self, kit, sources):
        self.kit, self.sources = kit, sources
        self.timing = load_timing(default_sizes_file(kit))
        self.wait_max = self.timing.rwl_wait_max_ns(access_limit_ns(kit))

    def run(self, folder, events, times):
        """RBL at each of times, in their order."""
        found = simulate(self.sources, bench_text(events, times, rows=ROWS, cols=COLS, module=ARRAY), folder)
        return [found[round(time, 3)] for time in times]

    def sequence(self, pulse=None, gap=None, charge=None, wait=None, wblb=None, row=2):
        """Write WORD into row with a WWL pulse, precharge, then read the row.

        gap runs from WWL falling to RWL rising, charge is the PRE_N low time, and wait runs from
        PRE_N rising to RWL rising. Each is a comfortable value unless given."""
        t = self.timing
        pulse = t.write_pulse_ns if pulse is None else pulse
        charge = t.precharge_min_ns + 1 if charge is None else charge
        wait = 1.0 if wait is None else wait
        fall = 2.0 + pulse
        read = fall + gap if gap is not None else max(fall + t.write_to_read_ns + 1, charge + wait + 1)
        release = read - wait
        events = [(1.0, "WBL", WORD), (1.0, "WBLB", inverse(WORD) if wblb is None else wblb),
                  (2.0, f"WWL[{row}]", 1), (fall, f"WWL[{row}]", 0),
                  (release - charge, "PRE_N", 0), (release, "PRE_N", 1),
                  (read, f"RWL[{row}]", 1), (read + 1, f"RWL[{row}]", 0)]
        return events, read


@pytest.fixture(scope="module", params=KITS)
def model(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"verilog-{request.param}")
    return Model(request.param, write_verilog(request.param, ARRAYS, out=out))


def read_back(model, folder, **change):
    events, read = model.sequence(**change)
    return model.run(folder, events, [read + 0.5])[0]


def test_written_rows_read_back_and_rbl_is_high_while_precharged(model, tmp_path):
    t = model.timing
    events = [(1, "WBL", WORD), (1, "WBLB", inverse(WORD)), (2, "WWL[2]", 1), (2 + t.write_pulse_ns, "WWL[2]", 0),
              (10, "WBL", OTHER), (10, "WBLB", inverse(OTHER)), (11, "WWL[5]", 1), (11 + t.write_pulse_ns, "WWL[5]", 0)]
    start = 11 + t.write_pulse_ns + t.write_to_read_ns + 1
    times = []
    for k, row in enumerate((2, 5, 0)):
        release = start + k * (t.precharge_min_ns + 4)
        events += [(release - t.precharge_min_ns - 1, "PRE_N", 0), (release, "PRE_N", 1),
                   (release + 1, f"RWL[{row}]", 1), (release + 2, f"RWL[{row}]", 0)]
        times += [release - 0.5, release + 1.5]
    found = model.run(tmp_path, events, times)
    assert found[0::2] == ["1" * COLS] * 3
    assert found[1::2] == [bits(WORD), bits(OTHER), ALL_X]


def test_rbl_floats_from_the_end_of_a_read_until_the_next_precharge(model, tmp_path):
    t = model.timing
    events, read = model.sequence()
    again = read + 3
    events += [(again, "PRE_N", 0), (again + t.precharge_min_ns, "PRE_N", 1)]
    found = model.run(tmp_path, events, [read + 0.5, read + 1.5, again - 0.5, again + 0.5, again + t.precharge_min_ns + 0.5])
    assert found == [bits(WORD), "z" * COLS, "z" * COLS, "1" * COLS, "1" * COLS]


def test_a_second_read_without_a_precharge_drives_only_its_zeros(model, tmp_path):
    events, read = model.sequence()
    again = read + 3
    events += [(again, "RWL[2]", 1), (again + 1, "RWL[2]", 0)]
    expected = "".join("0" if bit == "0" else "z" for bit in bits(WORD))
    assert model.run(tmp_path, events, [again + 0.5, again + 1.5]) == [expected, "z" * COLS]


def test_a_read_that_breaks_a_rule_stays_x_after_its_end(model, tmp_path):
    events, read = model.sequence(wait=model.wait_max + STEP)
    assert model.run(tmp_path, events, [read + 0.5, read + 1.5]) == [ALL_X, ALL_X]


@pytest.mark.parametrize("step, expect_x", [(STEP, False), (-STEP, True)], ids=["inside", "past"])
def test_write_pulse(model, tmp_path, step, expect_x):
    found = read_back(model, tmp_path, pulse=model.timing.write_pulse_ns + step)
    assert found == (ALL_X if expect_x else bits(WORD))


@pytest.mark.parametrize("column", [2, 3], ids=["both_high", "both_low"])
def test_bitlines_that_are_not_complementary_store_x(model, tmp_path, column):
    found = read_back(model, tmp_path, wblb=inverse(WORD) ^ (1 << column))
    expected = list(bits(WORD))
    expected[COLS - 1 - column] = "x"
    assert found == "".join(expected)


@pytest.mark.parametrize("step, expect_x", [(STEP, False), (-STEP, True)], ids=["inside", "past"])
def test_precharge_length(model, tmp_path, step, expect_x):
    found = read_back(model, tmp_path, charge=model.timing.precharge_min_ns + step)
    assert found == (ALL_X if expect_x else bits(WORD))


@pytest.mark.parametrize("step, expect_x", [(-STEP, False), (STEP, True)], ids=["inside", "past"])
def test_longest_wait_from_precharge_to_read(model, tmp_path, step, expect_x):
    found = read_back(model, tmp_path, wait=model.wait_max + step)
    assert found == (ALL_X if expect_x else bits(WORD))


@pytest.mark.parametrize("step, expect_x", [(STEP, False), (-STEP, True)], ids=["inside", "past"])
def test_write_to_read_time(model, tmp_path, step, expect_x):
    found = read_back(model, tmp_path, gap=model.timing.write_to_read_ns + step,
                      charge=model.timing.precharge_min_ns + STEP, wait=STEP)
    assert found == (ALL_X if expect_x else bits(WORD))


@pytest.mark.parametrize("step, expect_x", [(STEP, False), (-STEP, True)], ids=["inside", "past"])
def test_read_while_precharging(model, tmp_path, step, expect_x):
    events, read = model.sequence(wait=step)
    release = read - step
    times = [min(read, release) + STEP / 2, read + 0.5]
    assert model.run(tmp_path, events, times) == ([ALL_X] * 2 if expect_x else ["1" * COLS, bits(WORD)])


@pytest.mark.parametrize("step, expect_x", [(STEP, False), (-STEP, True)], ids=["inside", "past"])
def test_precharge_counts_from_the_end_of_an_overlapping_read(model, tmp_path, step, expect_x):
    """The previous read's RWL falls 0.5 ns after PRE_N, so the precharge starts there."""
    t = model.timing
    events, read = model.sequence()
    release = read - 1.0
    start = release - t.precharge_min_ns - step
    events = [e for e in events if e[1] != "PRE_N"]
    events += [(start - 0.5, "PRE_N", 0), (start - 1.0, "RWL[0]", 1), (start, "RWL[0]", 0), (release, "PRE_N", 1)]
    times = [start - 0.25, read + 0.5]
    assert model.run(tmp_path, events, times) == [ALL_X, ALL_X if expect_x else bits(WORD)]


def test_a_write_during_a_read_of_its_row_gives_x(model, tmp_path):
    events, read = model.sequence()
    events += [(read + 0.25, "WWL[2]", 1), (read + 0.25 + model.timing.write_pulse_ns, "WWL[2]", 0)]
    assert model.run(tmp_path, events, [read + 0.75]) == [ALL_X]


def test_an_unknown_wwl_stores_x_in_its_row(model, tmp_path):
    events, read = model.sequence()
    events.append((2.5, "WWL[2]", "x"))
    assert model.run(tmp_path, events, [read + 0.5]) == [ALL_X]


def test_an_unknown_pre_n_gives_x_until_the_next_precharge(model, tmp_path):
    events, read = model.sequence()
    events += [(read - 0.5, "PRE_N", "x"), (read - 0.25, "PRE_N", 1)]
    assert model.run(tmp_path, events, [read + 0.5]) == [ALL_X]


def test_the_write_to_read_time_binds_only_the_written_row(model, tmp_path):
    t = model.timing
    events, _ = model.sequence()
    events = [e for e in events if e[1] in ("WBL", "WBLB") or e[1].startswith("WWL")]
    other = 2.0 + t.write_pulse_ns + t.write_to_read_ns + 1
    fall = other + 0.5 + t.write_pulse_ns
    read = fall + 0.1
    events += [(other, "WBL", OTHER), (other, "WBLB", inverse(OTHER)), (other + 0.5, "WWL[4]", 1),
               (fall, "WWL[4]", 0), (read - 0.05 - t.precharge_min_ns - 1, "PRE_N", 0), (read - 0.05, "PRE_N", 1),
               (read, "RWL[2]", 1), (read + 1, "RWL[2]", 0)]
    assert model.run(tmp_path, events, [read + 0.5]) == [bits(WORD)]


def test_testbench_drives_a_short_sequence(model, tmp_path):
    events = [Event(1, "WBL", "00001111"), Event(1, "WBLB", "11110000"), Event(2, "WWL[7]", 1),
              Event(2 + model.timing.write_pulse_ns, "WWL[7]", 0), Event(3, "PRE_N", 0),
              Event(3 + model.timing.precharge_min_ns, "PRE_N", 1)]
    read = max(3 + model.timing.precharge_min_ns, 2 + model.timing.write_pulse_ns + model.timing.write_to_read_ns)
    events += [Event(read, "RWL[7]", 1), Event(read + 1, "RWL[7]", 0)]
    text = bench_text(events, [4, read + 0.5], rows=ROWS, cols=COLS, module=ARRAY)
    assert f"{ARRAY} dut (" in text
    assert "drive_WBL = 8'b00001111;" in text and "WWL[7] = 1'b1;" in text
    assert text.count("$strobe(") == 2
    found = simulate(model.sources, text, tmp_path)
    assert found == {4.0: "1" * COLS, round(read + 0.5, 3): "00001111"}


@pytest.mark.parametrize("event, message", [
    ((1, "RBL[0]", 1), "no input"), ((1, "WWL[8]", 1), "no input"), ((1, "VDD", 1), "no input"),
    ((1, "WBL", 256), "does not fit"), ((1, "WBL", "0101"), "8 bits"), ((1, "PRE_N", True), "give 0 or 1"),
    ((-1, "PRE_N", 0), "before the start"),
])
def test_testbench_refuses_what_it_cannot_drive(event, message):
    with pytest.raises(ValueError, match=message):
        bench_text([event], [1], rows=ROWS, cols=COLS)


def test_edges_fall_where_a_ramp_crosses_the_threshold():
    assert edges([(0.0, 0.9), (1.0, 0.9), (1.2, 0.0), (3.0, 0.0), (3.2, 0.9)], 0.45) == [
        (0.0, 1), (pytest.approx(1.1), 0), (pytest.approx(3.1), 1)]
    assert edges([(0.0, 0.0), (2.0, 0.0), (2.0, 0.9)], 0.45) == [(0.0, 0), (2.0, 1)]


@pytest.mark.parametrize("top, expected", [(0.4501, [(0.0, 0), (pytest.approx(1.0, abs=1e-3), 1)]),
                                           (0.45, [(0.0, 0)])], ids=["just_above", "at_threshold"])
def test_a_level_counts_as_1_only_above_the_threshold(top, expected):
    assert edges([(0.0, 0.0), (1.0, top), (5.0, top)], 0.45) == expected


@pytest.mark.parametrize("points, message", [
    ([], "at least one point"), ([(0.0, 0.0), (2.0, 0.9), (1.0, 0.0)], "lies before"),
    ([(0.0, 0.0), (1.0, float("nan"))], "not a number"),
])
def test_edges_refuse_a_garbled_wave(points, message):
    with pytest.raises(ValueError, match=message):
        edges(points, 0.45)


def test_pwl_events_drive_every_port_from_its_first_level():
    events = pwl_events({"PRE_N": [(0.0, 0.9), (5.0, 0.9), (5.2, 0.0)], "WWL[3]": [(0.0, 0.0)]}, 0.45)
    assert events == [Event(0.0, "PRE_N", 1), Event(pytest.approx(5.1), "PRE_N", 0), Event(0.0, "WWL[3]", 0)]


def test_samples_reads_only_sample_lines():
    assert samples("VCD info\nsample 1.500 10x1\nsample 2.000 1111\n") == {1.5: "10x1", 2.0: "1111"}


def test_a_missing_icarus_verilog_fails(model, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VerilogError, match="iverilog is not on PATH"):
        simulate(model.sources, bench_text([], [1], rows=ROWS, cols=COLS), tmp_path / "bench")


def test_the_access_limit_comes_from_the_locked_limits(tmp_path):
    for kit in KITS:
        assert access_limit_ns(kit) == 5.0
    (tmp_path / "sram8t_sky130.limits.toml").write_text('[[spec]]\nname = "read_access"\nmin = 1\n')
    with pytest.raises(InputError, match="read_access"):
        access_limit_ns("sky130A", folder=tmp_path)


def test_the_model_holds_the_design_rules(model):
    text = next(path for path in model.sources if path.name == "sram8t_array.v").read_text()
    assert text.startswith("// sram8t_array, ")
    values = dict(re.findall(r"parameter real (\w+) = (\S+),?\n", text))
    t = model.timing
    assert {name: float(value.rstrip(",")) for name, value in values.items()} == {
        "WRITE_PULSE_NS": t.write_pulse_ns, "WRITE_TO_READ_NS": t.write_to_read_ns,
        "PRECHARGE_MIN_NS": t.precharge_min_ns, "RWL_WAIT_MAX_NS": model.wait_max}


def declared_ports(text):
    ports = []
    for width, name in re.findall(r"^\s+(?:input|output|inout)(?: \[(\d+):0\])? (\w+)", text, re.M):
        ports += [f"{name}[{i}]" for i in reversed(range(int(width) + 1))] if width else [name]
    return ports


def test_each_wrapper_has_the_ports_of_the_schematic_in_order(built, tmp_path):
    sources = {path.name: path for path in write_verilog(built.name, ARRAYS, out=tmp_path)}
    for name, rows, cols in ARRAYS:
        spice = (built / "spice" / f"{name}.spice").read_text()
        subckt = next(line for line in spice.splitlines() if line.startswith(f".subckt {name} "))
        assert declared_ports(sources[f"{name}.v"].read_text()) == array_ports(rows, cols) == subckt.split()[2:]


def test_every_wrapper_compiles_with_the_model(model, tmp_path):
    bench = "`timescale 1ns/1ps\nmodule bench;\nendmodule\n"
    assert simulate(model.sources, bench, tmp_path) == {}


def test_the_pattern_sequence_reads_back_its_words(model, tmp_path):
    """The model, driven by the port edges of the pattern bench, reads back every word it wrote."""
    supply = load_kit(model.kit).vmin
    schedule = pattern.sequence(supply, model.timing, access_limit_ns(model.kit))
    events = pwl_events(schedule.points(), supply / 2)
    found = simulate(model.sources, bench_text(events, [s for _, _, s, _ in schedule.reads], module=pattern.ARRAY),
                     tmp_path)
    for label, _, sample, expected in schedule.reads:
        assert found[round(sample, 3)] == "".join(map(str, reversed(expected))), label
