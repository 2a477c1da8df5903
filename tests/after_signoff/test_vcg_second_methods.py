"""Figures of the last signoff run of the VCG configurations against a hand calculation or a second
method, at tt_27."""
import csv
from pathlib import Path

import pytest

from frieze_tile import sim
from frieze_tile.benches import Run, vcg_precharge
from frieze_tile.kits import load_kit
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = {"sky130A": "sram8t_vcg_sky130", "ihp-sg13g2": "sram8t_vcg_sg13g2"}
CORNER = "tt_27"


def printed(config, bench, names, corner=CORNER):
    log = ROOT / "build" / "signoff" / config / "spec" / bench / corner / "command.log"
    if not log.is_file():
        pytest.fail(f"{log} is missing: run signoff on {config} first")
    return sim.values(log.read_text(), names)


def row_value(config, row, corner=CORNER):
    table = ROOT / "build" / "signoff" / config / "spec" / "values.csv"
    if not table.is_file():
        pytest.fail(f"{table} is missing: run signoff on {config} first")
    with open(table, newline="") as handle:
        hits = [float(r["value"]) for r in csv.DictReader(handle) if r["row"] == row and r["where"] == corner]
    if len(hits) != 1:
        pytest.fail(f"{row} at {corner}: {len(hits)} values in the signoff table, expected one")
    return hits[0]


@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
def test_vcg_read_ratios_against_the_printed_currents(kit_name):
    found = printed(CONFIGS[kit_name], "read", ["current_ratio", "current_ratio_32", "ion_ua", "ioff_pa"])
    on, off = found["ion_ua"] * 1e-6, found["ioff_pa"] * 1e-12
    assert found["current_ratio"] == pytest.approx(on / (15 * off), rel=1e-3)
    assert found["current_ratio_32"] == pytest.approx(on / (31 * off), rel=1e-3)


# The slowest column's precharge against the integral of C dV / I on the same netlist, every other
# RBL following it, at the one corner where signoff runs the precharge bench. Within 15%, about
# twice the 7% by which the bench exceeded C dV / I in run vcg-precharge-second-1 at tt_27, where
# C dV / I holds PRE_N low throughout and takes RBL's wire as one node.
PRECHARGE_CORNER = "ss_m40"


def test_vcg_precharge_time_against_c_dv_over_i(tmp_path):
    kit = load_kit("ihp-sg13g2")
    config = CONFIGS[kit.name]
    found = printed(config, "vcg_precharge", ["time_ns", "slowest_column"], PRECHARGE_CORNER)
    source = ROOT / "build" / "signoff" / config / "spec" / "vcg_precharge" / PRECHARGE_CORNER
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            pytest.fail(f"{source / name} is missing")
    run = Run(kit=kit, header=str(source / "header.spice"), netlist=str(source / "cells.spice"), folder=tmp_path,
              corner=PRECHARGE_CORNER, supply=kit.vmin, timing=load_timing(default_sizes_file(kit.name)))
    second = vcg_precharge.charge_time_of(run, int(found["slowest_column"]))["time_ns"]
    assert found["time_ns"] == pytest.approx(second, rel=0.15)
    assert row_value(config, "vcg_precharge_time", PRECHARGE_CORNER) == pytest.approx(found["time_ns"], rel=1e-5)
