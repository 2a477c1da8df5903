"""Figures of the last signoff run against a second method or a hand calculation, at tt_27."""
import csv
import tomllib
from pathlib import Path

import pytest

from frieze_tile import benches, sim, sizing
from frieze_tile.benches import access, dynamic
from frieze_tile.kits import load_kit
from frieze_tile.sizes import default_sizes_file, load_sizes
from frieze_tile.timing import load_timing

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = {"sky130A": "sram8t_sky130", "ihp-sg13g2": "sram8t_sg13g2"}
CORNER = "tt_27"


def spec_folder(kit_name):
    folder = ROOT / "build" / "signoff" / CONFIGS[kit_name] / "spec"
    if not (folder / "values.csv").is_file():
        pytest.fail(f"{folder}/values.csv is missing: run signoff on {CONFIGS[kit_name]} first")
    return folder


def row_value(kit_name, row, where=CORNER):
    with open(spec_folder(kit_name) / "values.csv", newline="") as handle:
        hits = [float(r["value"]) for r in csv.DictReader(handle) if r["row"] == row and r["where"] == where]
    if len(hits) != 1:
        pytest.fail(f"{row} at {where}: {len(hits)} values in the signoff table, expected one")
    return hits[0]


def printed(kit_name, bench, names, corner=CORNER):
    log = spec_folder(kit_name) / bench / corner / "command.log"
    if not log.is_file():
        pytest.fail(f"{log} is missing")
    return sim.values(log.read_text(), names)


@pytest.fixture(params=sorted(CONFIGS))
def kit(request):
    return load_kit(request.param)


@pytest.fixture
def sizes(kit):
    return load_sizes(default_sizes_file(kit.name), kit)


def test_hold_snm_against_noise_sources(kit, sizes, tmp_path):
    # design review R9: extracted butterfly SNM within 10% of the schematic's noise-source SNM
    extracted = row_value(kit.name, "hold_snm") / 1000
    schematic = min(benches.noise_snm(kit, sizes, "tt", 27, tmp_path))
    assert extracted == pytest.approx(schematic, rel=0.10)


def test_write_margin_against_a_dc_sweep(kit, sizes, tmp_path):
    extracted = row_value(kit.name, "write_margin") / 1000
    run = benches.schematic(kit, sizes, "tt", 27, tmp_path)
    schematic = min(benches.write_margins_dc(run).values())
    assert extracted == pytest.approx(schematic, rel=0.10)


def test_leakage_power_against_the_printed_currents(kit):
    # design review R10: VDD times the currents from VDD and the three bitlines, in nA to nW
    found = printed(kit.name, "hold", ["leakage_nw", "ivdd_na", "iwbl_na", "iwblb_na", "irbl_na"])
    by_hand = kit.vmin * (found["ivdd_na"] + found["iwbl_na"] + found["iwblb_na"] + found["irbl_na"])
    assert found["leakage_nw"] == pytest.approx(by_hand, rel=1e-3)
    assert row_value(kit.name, "hold_leakage_power") == pytest.approx(found["leakage_nw"], rel=1e-5)


def test_read_ratio_against_the_printed_currents(kit):
    found = printed(kit.name, "read", ["current_ratio", "ion_ua", "ioff_pa"])
    by_hand = found["ion_ua"] * 1e-6 / (15 * found["ioff_pa"] * 1e-12)
    assert found["current_ratio"] == pytest.approx(by_hand, rel=1e-3)


def test_drv_against_operating_points(kit, tmp_path):
    # the extracted cell keeps both values 10 mV above the printed DRV and loses one 10 mV below
    drv = row_value(kit.name, "drv")
    folder = spec_folder(kit.name) / "drv" / CORNER
    run = benches.Run(kit=kit, header=str(folder / "header.spice"), netlist=str(folder / "cells.spice"),
                      folder=tmp_path, corner=CORNER, supply=kit.vmin)

    def keeps(supply, q):
        _, log = run.deck("hold_leak.sp.j2", f"keep_{supply:.4f}_q{q}", supply=supply, q=q,
                          **benches.start_nodes(q, supply))
        found = sim.values(log, ["vq", "vqb"])
        # a value is kept when the nodes stand apart by a tenth of the supply: below the DRV the
        # operating point can settle on the latch's metastable point, a few uV apart, while
        # 10 mV above it the low node of a held value still rises to half the supply
        apart = (found["vq"] - found["vqb"]) * (1 if q else -1)
        return apart >= benches.HELD * supply

    assert keeps(drv + 0.010, 1) and keeps(drv + 0.010, 0)
    assert not (keeps(drv - 0.010, 1) and keeps(drv - 0.010, 0))


def row_min(kit_name, row):
    """The least value that the locked limits allow for a specification row."""
    limits = tomllib.loads((ROOT / "signoff" / f"{CONFIGS[kit_name]}.limits.toml").read_text())
    hits = [spec["min"] for spec in limits.get("spec", []) if spec.get("name") == row]
    if len(hits) != 1:
        pytest.fail(f"{row}: {len(hits)} rows with a least value in the limits of {CONFIGS[kit_name]}")
    return hits[0]


def failing_corners(kit_name, fault, bench, figure, limit):
    """Corners at which a figure fell below its limit in a fault's own signoff run."""
    folder = ROOT / "build" / "signoff" / CONFIGS[kit_name] / "faults" / fault / "run" / "spec" / bench
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        pytest.fail(f"{folder} holds no run of bench {bench}: the fault {fault} was not run")
    return sorted(log.parent.name for log in logs if sim.values(log.read_text(), [figure])[figure] < limit)


# design review R8: on ihp-sg13g2 the write does not rest on a wide access device with the
# generated sizes, so AX at the least width still leaves write margin above the row there
def test_access_min_width_fails_at_an_ss_corner(kit, request):
    if kit.name == "ihp-sg13g2":
        request.applymarker(pytest.mark.xfail(reason="listed miss: access_min_width is not caught on ihp-sg13g2 "
                                                     "with the generated sizes", strict=True))
    corners = failing_corners(kit.name, "access_min_width", "write", "margin_mv", row_min(kit.name, "write_margin"))
    assert any(corner.startswith("ss_") for corner in corners), f"failing corners: {corners}"


def test_access_min_width_ran_at_every_corner(kit):
    # the listed miss above must fail on its figures, not on a run that is missing
    folder = ROOT / "build" / "signoff" / CONFIGS[kit.name] / "faults" / "access_min_width" / "run" / "spec" / "write"
    assert len(list(folder.glob("*/command.log"))) == 15
    failing_corners(kit.name, "access_min_width", "write", "margin_mv", row_min(kit.name, "write_margin"))


def slowest_corner(kit_name, row):
    with open(spec_folder(kit_name) / "values.csv", newline="") as handle:
        found = {r["where"]: float(r["value"]) for r in csv.DictReader(handle) if r["row"] == row}
    if len(found) != 15:
        pytest.fail(f"{row}: {len(found)} corners in the signoff table, expected 15")
    return max(found, key=found.get)


def bench_run(kit, bench, corner, folder):
    """A run on the very header and netlist that signoff gave the bench at corner."""
    source = spec_folder(kit.name) / bench / corner
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            pytest.fail(f"{source / name} is missing")
    return benches.Run(kit=kit, header=str(source / "header.spice"), netlist=str(source / "cells.spice"),
                       folder=folder, corner=corner, supply=kit.vmin,
                       timing=load_timing(default_sizes_file(kit.name)))


# The pull-up's C dV / I is no second method for the settle: the falling WWL edge pulls the low
# node 0.1 to 0.15 V below ground through the access device, which drives the pull-up harder for
# tens of ns, and the bound with the node held at 0 V came out 1.6 to 1.9 times the settle time at
# four sky130A corners. The same writes are simulated again instead and measured by ngspice, at
# tt_27 and at the kit's slowest corner, where tt_27's settle is too short to tell a factor of 2.
@pytest.mark.parametrize("where", ["tt_27", "slowest"])
def test_write_settle_against_ngspice_measures(kit, where, tmp_path):
    corner = CORNER if where == "tt_27" else slowest_corner(kit.name, "write_settle")
    found = printed(kit.name, "settle", ["time_ns", "time_write0_ns", "time_write1_ns"], corner)
    second = dynamic.settle_by_meas(bench_run(kit, "settle", corner, tmp_path))
    pulse = load_timing(default_sizes_file(kit.name)).write_pulse_ns
    for write, (width, settled) in second.items():
        assert width == pytest.approx(pulse, abs=0.01)
        assert found[f"time_{write}_ns"] == pytest.approx(settled, rel=0.02, abs=0.02)
    assert found["time_ns"] == pytest.approx(max(settled for _, settled in second.values()), rel=0.02, abs=0.02)
    assert row_value(kit.name, "write_settle", corner) == pytest.approx(found["time_ns"], rel=1e-5, abs=1e-6)


def test_precharge_time_against_c_dv_over_i(kit, tmp_path):
    # RBL from 0 V to 10 mV below VDD: the integral of C dV / I with PRE_N held low, on the same netlist
    found = printed(kit.name, "precharge", ["time_ns"])["time_ns"]
    second = dynamic.precharge_charge_time(bench_run(kit, "precharge", CORNER, tmp_path))["time_ns"]
    assert found == pytest.approx(second, rel=0.25)
    assert row_value(kit.name, "precharge_time") == pytest.approx(found, rel=1e-5)


def test_read_access_against_c_dv_over_i(kit, tmp_path):
    # the read with the other rows storing 1 (least leakage) against the integral of C dV / I
    # on RBL with the same states, on the same netlist; 25% tells a factor of 2 in either sense
    found = printed(kit.name, "access", ["time_ns", "read0_least_time_ns"])
    run = bench_run(kit, "access", CORNER, tmp_path)
    second = dynamic.read_charge_time(run, row=access.ROW, neighbours=access.LEAST)["time_ns"]
    assert found["read0_least_time_ns"] == pytest.approx(second, rel=0.25)
    assert row_value(kit.name, "read_access") == pytest.approx(found["time_ns"], rel=1e-5)


# design review R3 and D3: RBL starts at 0 V and is never precharged. On sky130A at 125 C with the
# fast pfet the low-threshold precharge pfet leaks about 1 uA while off and charges RBL through
# the wait (run held-off-2), so both rows pass at ff_125 and fs_125; those corners are listed misses.
@pytest.mark.parametrize("corner", [CORNER, "ff_125", "fs_125"])
def test_a_read_with_pre_n_held_high_fails_both_rows(kit, corner, tmp_path, request):
    if kit.name == "sky130A" and corner in ("ff_125", "fs_125"):
        request.applymarker(pytest.mark.xfail(reason="listed miss: the off precharge pfet charges RBL at "
                                                     f"sky130A {corner}", strict=True))
    figures = access.access(bench_run(kit, "access", corner, tmp_path), precharge=False)
    assert "time_ns" not in figures
    assert figures["rbl_before_rwl_mv"] < row_min(kit.name, "read_rbl_before_rwl")


def slowest_sample(kit_name, bench, figure, row):
    """Seed, corner and printed figures of the slowest sample of a mismatch row's signoff run."""
    config = tomllib.loads((ROOT / "signoff" / f"{CONFIGS[kit_name]}.toml").read_text())
    rows = [spec for spec in config.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or len(rows[0].get("corners", [])) != 1:
        pytest.fail(f"{row}: expected one row at one corner in signoff/{CONFIGS[kit_name]}.toml")
    corner, samples = rows[0]["corners"][0], rows[0]["samples"]
    found = {}
    for seed in range(1, samples + 1):
        found[seed] = printed(kit_name, bench, [figure, "time_ns"], f"{corner}_sample_{seed}")
    seed = max(found, key=lambda s: found[s][figure])
    return seed, corner, found[seed]


def sample_run(kit, bench, corner, seed, folder):
    """The netlist that signoff gave a sample, under the header that sizing writes for its seed."""
    source = spec_folder(kit.name) / bench / f"{corner}_sample_{seed}" / "cells.spice"
    if not source.is_file():
        pytest.fail(f"{source} is missing")
    spec = sizing.load_spec(kit)
    where = next(c for c in spec.corners if c.name == corner)
    return sizing.netlist_run(kit, source, where, load_timing(default_sizes_file(kit.name)), folder, seed)


# The sizing draws its mismatch samples with a header of its own. The slowest sample of signoff's
# row, run again under that header, must give the same write settle, so that the draw of the
# sizing report and the samples of signoff are the same transistors.
def test_the_sizing_draw_repeats_the_slowest_settle_sample(kit, tmp_path):
    seed, corner, found = slowest_sample(kit.name, "settle", "time_ns", "write_settle_mismatch")
    again = dynamic.write_settle(sample_run(kit, "settle", corner, seed, tmp_path))
    assert again["time_ns"] == pytest.approx(found["time_ns"], rel=0.005)


# The read of the sizing draw is C dV / I. At the slowest sample of signoff's read under mismatch
# it must lie within 25% of the access time of the same sample, which tells a factor of 2 in
# either sense.
def test_the_sizing_read_draw_against_the_slowest_access_sample(tmp_path):
    kit = load_kit("sky130A")
    seed, corner, found = slowest_sample(kit.name, "access", "read0_least_time_ns", "read_access_mismatch")
    run = sample_run(kit, "access", corner, seed, tmp_path)
    second = dynamic.read_charge_time(run, row=access.ROW, neighbours=access.LEAST)["time_ns"]
    assert found["read0_least_time_ns"] == pytest.approx(second, rel=0.25)
