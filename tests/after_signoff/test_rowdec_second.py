"""The row decoder bench's figures of the last signoff run of the macro configurations against a second
simulation of one cycle at tt_27, measured by ngspice's meas statements, on the same extracted netlists."""
from pathlib import Path

import pytest

from frieze_tile import sim
from frieze_tile.benches import Run, rowdec
from frieze_tile.kits import load_kit
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = {"sky130A": "sram8t_rowdec_sky130", "ihp-sg13g2": "sram8t_rowdec_sg13g2"}
CELL = "sram8t_rowdec_32"
CORNER = "tt_27"
# measure() and the meas statements read the same waveforms
SAME = 0.01
# The bench steps at most 0.5 ns and comes to the cycle from another address, the second run at
# most 0.05 ns; both are far closer than a factor of two.
AGREE = 0.05
PRINTED = ["write_time_ns", "write_row", "read_time_ns", "read_row", "rgnd_ns", "rgnd_row", "unselected_share"]


@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
def test_decoder_times_against_a_second_simulation(kit_name, tmp_path):
    folder = ROOT / "build" / "signoff" / CONFIGS[kit_name] / "spec" / "rowdec" / CORNER
    log = folder / "command.log"
    if not log.is_file():
        pytest.fail(f"{log} is missing: run signoff on {CONFIGS[kit_name]} first")
    printed = sim.values(log.read_text(), PRINTED)
    kit = load_kit(kit_name)
    run = Run(kit=kit, header=str(folder / "header.spice"), netlist=str(folder / "cells.spice"), folder=tmp_path,
              corner=CORNER, supply=kit.vmin, timing=load_timing(default_sizes_file(kit_name)), cell=CELL)
    write_row, read_row = int(printed["write_row"]), int(printed["read_row"])
    if write_row == read_row:
        read_row = (read_row + 1) % rowdec.DECODERS[CELL].rows
    figures, meas = rowdec.second(run, write_row, read_row)

    for name in ("write_time_ns", "read_time_ns", "rgnd_ns"):
        assert figures[name] == pytest.approx(meas[name], rel=SAME)
    assert figures["unselected_share"] == pytest.approx(meas["unselected_share"], abs=0.002)

    assert printed["write_time_ns"] == pytest.approx(meas["write_time_ns"], rel=AGREE)
    if read_row == int(printed["read_row"]):
        assert printed["read_time_ns"] == pytest.approx(meas["read_time_ns"], rel=AGREE)
    if read_row == int(printed["rgnd_row"]):
        assert printed["rgnd_ns"] == pytest.approx(meas["rgnd_ns"], rel=AGREE)
    else:
        assert 0.5 * printed["rgnd_ns"] < meas["rgnd_ns"] <= (1 + AGREE) * printed["rgnd_ns"]
