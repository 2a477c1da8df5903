import re
from pathlib import Path

import numpy as np
import pytest

from frieze_tile import netlist
from frieze_tile.benches import dff
from frieze_tile.build import LOGIC_CELLS, logic_family
from frieze_tile.errors import InputError
from frieze_tile.floorplan import floorplan
from frieze_tile.kits import KITS, load_kit
from frieze_tile.layout import Library
from frieze_tile.measure import MeasureError
from frieze_tile.primitives import logic
from frieze_tile.sim import SimulationError
from frieze_tile.sizes import LOGIC, default_sizes_file, load_sizes
from frieze_tile.views.lef import macro_lef

from cases.logic_sizes import logic_table, with_logic

CASES = Path(__file__).parent / "cases" / "logic"
SUPPLY = 0.9


@pytest.fixture(scope="module", params=KITS)
def family(request):
    kit = load_kit(request.param)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    lib, fp, cells, (groups, pins) = logic_family(kit, sizes)
    return kit, sizes, lib, fp, cells, groups, pins


# the [logic] table

@pytest.mark.parametrize("kit_name", KITS)
def test_designs_files_size_every_logic_cell(kit_name):
    kit = load_kit(kit_name)
    sizes = load_sizes(default_sizes_file(kit_name), kit)
    assert sorted(sizes.logic) == sorted(LOGIC)
    for cell, entry in sizes.logic.items():
        assert entry.nfet.l == entry.pfet.l
        assert sizes[f"{cell}_n"] == entry.nfet and sizes[f"{cell}_p"] == entry.pfet


GARBLED = [
    (r"(inv = \{ fingers = 1, nfet = \{ w_um = [0-9.]+, l_um = [0-9.]+)", r"\1, m = 2", "logic.inv.nfet must hold"),
    (r"(nand3 = \{ fingers = )1", r"\g<1>0", "logic.nand3.fingers must be"),
    (r"(dff = \{ fingers = )1", r"\g<1>1.5", "logic.dff.fingers must be"),
    (r"(inv = .*kind = )\"[a-z]+\"", r'\1"lvt"', "logic.inv.pfet.kind must be"),
    (r"(nand2 = .*pfet = \{ )kind = \"[a-z]+\", ", r"\1", "logic.nand2.pfet must hold"),
    (r"(nand3 = \{ )fingers", r"\1drive = 2, fingers", "logic.nand3 must hold"),
]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("pattern,new,message", GARBLED, ids=[g[2].split()[0] for g in GARBLED])
def test_garbled_logic_sizes_fail_naming_the_key(kit_name, pattern, new, message, tmp_path):
    table, count = re.subn(pattern, new, logic_table(kit_name))
    assert count == 1
    with pytest.raises(InputError) as err:
        load_sizes(with_logic(kit_name, tmp_path, table), load_kit(kit_name))
    assert message in str(err.value) and "\n" not in str(err.value)


@pytest.mark.parametrize("kit_name", KITS)
def test_a_garbled_number_names_its_key(kit_name, tmp_path):
    table = re.sub(r"(inv = \{ fingers = 1, nfet = \{ w_um = )[0-9.]+", r'\1"wide"', logic_table(kit_name))
    path = with_logic(kit_name, tmp_path, table)
    with pytest.raises(InputError, match=r"logic\.inv\.nfet\.w_um must be a number"):
        load_sizes(path, load_kit(kit_name))


@pytest.mark.parametrize("kit_name", KITS)
def test_unequal_lengths_fail(kit_name, tmp_path):
    kit = load_kit(kit_name)
    longer = (kit.mos["nfet"].min_l_nm + 2 * kit.size_grid_nm * 10) / 1000
    table = re.sub(r"(dff = \{ fingers = 1, nfet = \{ w_um = [0-9.]+, l_um = )[0-9.]+", rf"\g<1>{longer:g}",
                   logic_table(kit_name))
    path = with_logic(kit_name, tmp_path, table)
    with pytest.raises(InputError, match=r"logic\.dff\.nfet\.l_um and logic\.dff\.pfet\.l_um must be equal"):
        load_sizes(path, kit)


@pytest.mark.parametrize("kit_name", KITS)
def test_a_missing_cell_or_width_below_the_kit_fails(kit_name, tmp_path):
    kit = load_kit(kit_name)
    table = "\n".join(line for line in logic_table(kit_name).splitlines() if not line.startswith("nand3 = "))
    with pytest.raises(InputError, match=r"\[logic\] must hold exactly the tables inv, nand2, nand3, dff"):
        load_sizes(with_logic(kit_name, tmp_path, table, "missing.toml"), kit)
    narrow = (kit.mos["nfet"].min_w_nm - 10 * kit.size_grid_nm) / 1000
    table = re.sub(r"(inv = \{ fingers = 1, nfet = \{ w_um = )[0-9.]+", rf"\g<1>{narrow:g}", logic_table(kit_name))
    with pytest.raises(InputError, match=r"logic\.inv\.nfet\.w_um = .* is below"):
        load_sizes(with_logic(kit_name, tmp_path, table, "narrow.toml"), kit)


@pytest.mark.parametrize("kit_name", KITS)
def test_a_sizes_file_without_logic_builds_no_logic_cell(kit_name, tmp_path):
    kit = load_kit(kit_name)
    sizes = load_sizes(with_logic(kit_name, tmp_path, None), kit)
    assert sizes.logic == {}
    with pytest.raises(InputError, match=r"no \[logic\] section"):
        logic_family(kit, sizes)


@pytest.mark.parametrize("kit_name", KITS)
def test_an_nfet_wider_than_its_band_fails_naming_the_key(kit_name, tmp_path):
    kit = load_kit(kit_name)
    table = re.sub(r"(inv = \{ fingers = 1, nfet = \{ w_um = )[0-9.]+", r"\g<1>2.9", logic_table(kit_name))
    sizes = load_sizes(with_logic(kit_name, tmp_path, table), kit)
    fp = floorplan(kit, sizes, rgnd=True)
    with pytest.raises(InputError, match=r"logic\.inv\.nfet\.w_um = 2\.9 um is wider than"):
        logic.logic_cell(Library(kit), fp, sizes, "inv")


# schematics

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=([0-9.]+)u? l=([0-9.]+)u?$")


def devices_of(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            hit = DEVICE.match(line)
            assert hit, f"unexpected device line {line!r}"
            found.append(hit.groups())
    return found


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("cell,count", [("inv", 2), ("nand2", 4), ("nand3", 6), ("dff", 36)])
def test_schematic_devices_follow_the_sizes(kit_name, cell, count):
    kit = load_kit(kit_name)
    sizes = load_sizes(default_sizes_file(kit_name), kit)
    entry = sizes.logic[cell]
    text = netlist.subckt(kit, sizes, f"sram8t_{cell}")
    assert " m=" not in text
    found = devices_of(text)
    assert len(found) == count
    models = {kit.mos["nfet"].model: entry.nfet, kit.mos[entry.pfet_kind].model: entry.pfet}
    for name, d, g, s, body, model, w, l in found:
        size = models[model]
        assert float(w) == pytest.approx(size.w / 1000) and float(l) == pytest.approx(size.l / 1000)
        assert body == ("VSS" if size is entry.nfet else "VDD")
    assert len({name for name, *_ in found}) == count


@pytest.mark.parametrize("kit_name", KITS)
def test_a_larger_driver_repeats_its_fingers(kit_name):
    kit = load_kit(kit_name)
    sizes = load_sizes(default_sizes_file(kit_name), kit)
    assert netlist.logic_name(sizes, "inv", 4) == "sram8t_inv_x4"
    assert netlist.logic_name(sizes, "inv") == "sram8t_inv"
    found = devices_of(netlist.subckt(kit, sizes, "sram8t_inv_x4"))
    assert len(found) == 8 and {g for _, _, g, *_ in found} == {"A"}
    # each copy of a NAND keeps its own stack
    found = devices_of(netlist.subckt(kit, sizes, "sram8t_nand2_x2"))
    assert len(found) == 8
    assert {d for _, d, *_ in found} >= {"C0_X1", "C1_X1", "Y"}


def test_sized_names_parse_and_others_do_not():
    assert netlist.logic_variant("sram8t_inv_x4") == ("inv", 4)
    assert netlist.logic_variant("sram8t_nand3_x12") == ("nand3", 12)
    for name in ("sram8t_inv_x0", "sram8t_inv_x", "sram8t_inv_xa", "sram8t_nor2_x2", "sram8t_inv"):
        assert netlist.logic_variant(name) is None
    with pytest.raises(KeyError):
        netlist.topology("sram8t_nor2_x2")


@pytest.mark.parametrize("kit_name", KITS)
def test_the_schematic_changes_with_the_sizes(kit_name, tmp_path):
    kit = load_kit(kit_name)
    table = re.sub(r"(nand2 = \{ fingers = )1", r"\g<1>3", logic_table(kit_name))
    sizes = load_sizes(with_logic(kit_name, tmp_path, table), kit)
    assert len(devices_of(netlist.subckt(kit, sizes, "sram8t_nand2"))) == 12


# layout: outline, pins and abutment

def test_each_cell_is_one_row_high_with_its_ports(family):
    kit, sizes, lib, fp, cells, groups, pins = family
    for name in LOGIC_CELLS:
        cell = cells[name]
        assert cell.height == fp.height and cell.width % kit.site["width_nm"] == 0
        assert list(cell.ports) == list(netlist.LOGIC_PORTS[name.removeprefix("sram8t_")])
        for port in cell.ports:
            role, (x0, y0, x1, y1) = cell.pins[port]
            assert role == ("h" if port in netlist.SUPPLIES else "local")
            assert 0 <= x0 < x1 <= cell.width and 0 <= y0 < y1 <= cell.height
        assert cell.pins["VSS"][1] == (0, 0, cell.width, fp.rail)
        assert cell.pins["VDD"][1] == (0, fp.height - fp.rail, cell.width, fp.height)
        lef = macro_lef(lib, cell, site="sram8t_vcg_site")
        assert f"SIZE {cell.width / 1000:g} BY {cell.height / 1000:g} ;" in lef


def inner(lib, cell, role):
    """The box of a cell's metal of role, its rails left out."""
    import klayout.db as kdb
    region = lib.flat_region(cell.name, role)
    if role == "h":
        for port in netlist.SUPPLIES:
            region -= kdb.Region(kdb.Box(*cell.pins[port][1]))
    return region.bbox()


@pytest.mark.parametrize("left", LOGIC)
@pytest.mark.parametrize("right", LOGIC)
def test_cells_abut_in_a_row(family, left, right):
    kit, sizes, lib, fp, cells, groups, pins = family
    a, b = cells[f"sram8t_{left}"], cells[f"sram8t_{right}"]
    r = kit.rules
    # the rails meet end to end at one height
    assert a.pins["VSS"][1][1::2] == b.pins["VSS"][1][1::2]
    assert a.pins["VDD"][1][1::2] == b.pins["VDD"][1][1::2]
    # no wire but the rails comes nearer the shared side than half its layer's spacing
    for role in ("local", "h"):
        near_a = inner(lib, a, role)
        near_b = inner(lib, b, role)
        space = r[f"{role}_space"]
        if not near_a.empty() and not near_b.empty():
            assert (a.width - near_a.right) + near_b.left >= space
            assert near_a.right <= a.width - space // 2 and near_b.left >= space // 2
    # no signal pin of one cell touches one of the other
    for port_a in a.ports:
        for port_b in b.ports:
            if port_a in netlist.SUPPLIES or port_b in netlist.SUPPLIES:
                continue
            box_a, box_b = a.pins[port_a][1], b.pins[port_b][1]
            assert box_a[2] < a.width + box_b[0]


def test_the_rows_block_holds_every_pair(family):
    kit, sizes, lib, fp, cells, groups, pins = family
    kinds = netlist.row_kinds(groups)
    pairs = {(x, y) for x, y in zip(kinds, kinds[1:]) if "tap" not in (x, y)}
    wanted = {(x, y) for x in LOGIC for y in LOGIC}
    if kit.name == "sky130A":
        wanted.discard(("dff", "dff"))
    assert pairs == wanted
    rows = netlist.logic_rows_subckt(kit, sizes, groups)
    instances = [line for line in rows.splitlines() if line.startswith("XR")]
    assert len(instances) == netlist.LOGIC_ROW_COUNT * sum(kind != "tap" for kind in kinds)
    assert set(pins) - {"VDD", "VSS"} == {net for line in instances for net in line.split()[1:-1]} - {"VDD", "VSS"}


def test_two_flip_flops_pair_only_within_the_latch_up_distance(family):
    kit = family[0]
    limit = round(kit.latchup_um / kit.dbu_um)
    wide = {"dff": type("Cell", (), {"width": limit + kit.grid_nm})()}
    assert logic.row_groups(kit, wide) == netlist.ROW_GROUPS
    narrow = {"dff": type("Cell", (), {"width": limit})()}
    assert logic.row_groups(kit, narrow) == netlist.ROW_GROUPS + (netlist.PAIRED,)


# the track assignment of a cell's nets

def pin(net, x, y0=0, y1=10_000):
    return logic.Pin(net, x, y0, y1, None)


def test_overlapping_nets_take_different_heights():
    heights = [1000, 2000]
    chosen = logic.route({"A": [pin("A", 0), pin("A", 1000)], "B": [pin("B", 500), pin("B", 1500)]},
                         heights, 100, 50, 100)
    assert chosen["A"] != chosen["B"]


def test_nets_a_spacing_apart_share_a_height_and_closer_ones_do_not():
    heights = [1000]
    apart = {"A": [pin("A", 0), pin("A", 1000)], "B": [pin("B", 1200), pin("B", 2000)]}
    assert logic.route(apart, heights, 100, 50, 100) == {"A": 1000, "B": 1000}
    close = {"A": [pin("A", 0), pin("A", 1000)], "B": [pin("B", 1195), pin("B", 2000)]}
    with pytest.raises(ValueError):
        logic.route(close, heights, 100, 50, 100)


def test_a_net_whose_pins_share_no_height_fails():
    nets = {"A": [pin("A", 0, 0, 1150), pin("A", 1000, 1900, 3000)]}
    with pytest.raises(ValueError, match="no track height reaches"):
        logic.route(nets, [1000, 2000], 100, 50, 100)


# the flip-flop bench's measurement

EDGE = 0.2


def traces(delays, supply=SUPPLY, hold_glitch=None, step=0.005):
    """CLK and a Q that follows the captured values with the given clock-to-Q time of each edge."""
    _, cycles, stop = dff.stimulus(supply, EDGE)
    t = np.arange(0.0, stop + step / 2, step)
    clk = np.zeros_like(t)
    points_t, points_q = [0.0], [supply * 0.5]
    for k, (rise, fall, value) in enumerate(cycles):
        clk = np.where((t >= rise + EDGE) & (t <= fall), supply, clk)
        up = (t > rise) & (t < rise + EDGE)
        clk = np.where(up, supply * (t - rise) / EDGE, clk)
        down = (t > fall) & (t < fall + EDGE)
        clk = np.where(down, supply * (1 - (t - fall) / EDGE), clk)
        at = rise + EDGE / 2 + delays[k]
        points_t += [at - 0.05, at + 0.05]
        points_q += [points_q[-1], value * supply]
    points_t.append(stop)
    points_q.append(points_q[-1])
    q = np.interp(t, points_t, points_q)
    if hold_glitch is not None:
        when, level = hold_glitch
        q = np.where(np.abs(t - when) < 0.02, level, q)
    return t, clk, q, cycles, stop


def test_a_clean_flip_flop_passes_with_its_delays():
    t, clk, q, cycles, stop = traces([0.5, 0.7, 0.6, 0.4])
    found = dff.measure(t, clk, q, cycles, SUPPLY, stop)
    assert found["errors"] == 0 and found["checks"] == 8
    assert found["clk_to_q_rise_ns"] == pytest.approx(0.7, abs=0.01)
    assert found["clk_to_q_fall_ns"] == pytest.approx(0.6, abs=0.01)
    assert found["clk_to_q_ns"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("second,fourth", [(0.7, 0.9), (0.9, 0.7)])
def test_the_slower_rise_counts_in_either_order(second, fourth):
    t, clk, q, cycles, stop = traces([0.5, second, 0.6, fourth])
    assert dff.measure(t, clk, q, cycles, SUPPLY, stop)["clk_to_q_rise_ns"] == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("rise,fall", [(0.7, 1.1), (1.1, 0.7)])
def test_the_slower_of_rise_and_fall_counts_in_either_order(rise, fall):
    t, clk, q, cycles, stop = traces([0.5, rise, fall, rise])
    assert dff.measure(t, clk, q, cycles, SUPPLY, stop)["clk_to_q_ns"] == pytest.approx(1.1, abs=0.01)


def test_a_capture_just_inside_and_just_past_the_band():
    _, cycles, _ = dff.stimulus(SUPPLY, EDGE)
    fall = cycles[1][1]
    band = dff.HELD * SUPPLY
    for level, errors in ((SUPPLY - band + 0.001, 0), (SUPPLY - band - 0.001, 2)):
        t, clk, q, cycles, stop = traces([0.5, 0.7, 0.6, 0.4])
        # Q stops short of the rail from the second edge to the third
        window = (t > cycles[1][0] + 1.0) & (t < cycles[2][0])
        q = np.where(window, level, q)
        found = dff.measure(t, clk, q, cycles, SUPPLY, stop)
        assert found["errors"] == errors, (level, fall)


def test_a_glitch_past_the_band_during_hold_is_an_error():
    _, cycles, _ = dff.stimulus(SUPPLY, EDGE)
    after_fall = cycles[1][1] + 2.0
    band = dff.HELD * SUPPLY
    clean = traces([0.5, 0.7, 0.6, 0.4], hold_glitch=(after_fall, SUPPLY - band + 0.001))
    assert dff.measure(*clean[:3], clean[3], SUPPLY, clean[4])["errors"] == 0
    dipped = traces([0.5, 0.7, 0.6, 0.4], hold_glitch=(after_fall, SUPPLY - band - 0.001))
    found = dff.measure(*dipped[:3], dipped[3], SUPPLY, dipped[4])
    assert found["errors"] == 1 and found.notes


def test_a_missed_capture_gives_no_clock_to_q():
    t, clk, q, cycles, stop = traces([0.5, 0.7, 0.6, 30.0])
    found = dff.measure(t, clk, q, cycles, SUPPLY, stop)
    assert found["errors"] == 2 and "clk_to_q_ns" not in found


def test_a_trace_that_ends_early_fails():
    t, clk, q, cycles, stop = traces([0.5, 0.7, 0.6, 0.4])
    keep = t < stop - 5
    with pytest.raises(MeasureError):
        dff.measure(t[keep], clk[keep], q[keep], cycles, SUPPLY, stop)


def test_a_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        dff.read_traces(tmp_path / "dff.txt")
    with pytest.raises(SimulationError):
        dff.read_traces(CASES / "dff_garbled.txt")


def test_the_stimulus_moves_d_around_both_edges():
    waves, cycles, stop = dff.stimulus(SUPPLY, EDGE)
    assert [value for _, _, value in cycles] == list(dff.VALUES)
    d = [tuple(map(float, pair)) for pair in zip(*[iter(waves["d"].split())] * 2)]
    times = [t * 1e9 for t, _ in d]
    for rise, fall, _ in cycles:
        assert any(abs(t - (rise + dff.HIGH_TOGGLE_NS)) < 1e-6 for t in times)
        assert any(abs(t - (fall - dff.FALL_TOGGLE_NS)) < 1e-6 for t in times)
        assert any(abs(t - (fall + dff.FALL_TOGGLE_NS)) < 1e-6 for t in times)
    assert stop > cycles[-1][1]


def test_meas_statements_name_every_edge_that_moves_q():
    _, cycles, _ = dff.stimulus(SUPPLY, EDGE)
    text, names = dff.measures(cycles, SUPPLY)
    assert names == ["edge2_rise", "edge3_fall", "edge4_rise"]
    assert "trig v(clk) val=0.45 rise=3 targ v(q) val=0.45 fall=1" in text


def test_a_nand_whose_copies_need_more_tracks_than_the_gap_holds_fails_naming_the_key():
    # the four nets of a NAND3 of several fingers need four heights, and the nfets and pfets of
    # the ihp-sg13g2 NAND3 leave two between them
    kit = load_kit("ihp-sg13g2")
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    fp = floorplan(kit, sizes, rgnd=True)
    with pytest.raises(InputError, match=r"logic\.nand3 of 2 fingers cannot join its gates"):
        logic.logic_cell(Library(kit), fp, sizes, "nand3", fingers=2)


def test_q_reaching_its_rail_just_before_and_just_after_the_falling_edge():
    # the second edge's Q ramp ends in the band 0.04 ns after its middle, and the falling edge
    # comes 9.9 ns after the rising edge's middle
    t, clk, q, cycles, stop = traces([0.5, 9.80, 0.6, 0.4])
    assert dff.measure(t, clk, q, cycles, SUPPLY, stop)["errors"] == 0
    t, clk, q, cycles, stop = traces([0.5, 9.92, 0.6, 0.4])
    assert dff.measure(t, clk, q, cycles, SUPPLY, stop)["errors"] == 2


def test_q_leaving_just_before_and_just_after_the_next_rising_edge():
    # the third edge's Q ramp starts 0.05 ns before its middle, and the second edge's hold ends
    # where CLK crosses half the supply at the third
    t, clk, q, cycles, stop = traces([0.5, 0.7, -0.02, 0.4])
    found = dff.measure(t, clk, q, cycles, SUPPLY, stop)
    assert found["errors"] == 1 and "edge 2" in found.notes[0]
    assert "clk_to_q_fall_ns" not in found
    t, clk, q, cycles, stop = traces([0.5, 0.7, 0.06, 0.4])
    assert dff.measure(t, clk, q, cycles, SUPPLY, stop)["errors"] == 0
