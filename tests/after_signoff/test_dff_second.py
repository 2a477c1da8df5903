"""The flip-flop's clock-to-Q times of the last signoff run of the macro configurations against ngspice's meas
statements, on the same extracted netlist at tt_27."""
from pathlib import Path

import pytest

from frieze_tile import sim
from frieze_tile.benches import Run, dff
from frieze_tile.kits import load_kit
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = {"sky130A": "sram8t_macro_sky130", "ihp-sg13g2": "sram8t_macro_sg13g2"}
CORNER = "tt_27"
# the two methods read the same waveforms, so they agree far closer than a factor of two
AGREE = 0.02


@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
def test_clock_to_q_against_meas_statements(kit_name, tmp_path):
    folder = ROOT / "build" / "signoff" / CONFIGS[kit_name] / "spec" / "dff" / CORNER
    log = folder / "command.log"
    if not log.is_file():
        pytest.fail(f"{log} is missing: run signoff on {CONFIGS[kit_name]} first")
    printed = sim.values(log.read_text(), ["clk_to_q_rise_ns", "clk_to_q_fall_ns"])
    kit = load_kit(kit_name)
    run = Run(kit=kit, header=str(folder / "header.spice"), netlist=str(folder / "cells.spice"), folder=tmp_path,
              corner=CORNER, supply=kit.vmin, timing=load_timing(default_sizes_file(kit_name)), cell=dff.CELL)
    measured = dff.measured_clk_to_q(run)
    rise = max(value for name, value in measured.items() if name.endswith("_rise"))
    fall = max(value for name, value in measured.items() if name.endswith("_fall"))
    assert printed["clk_to_q_rise_ns"] == pytest.approx(rise, rel=AGREE)
    assert printed["clk_to_q_fall_ns"] == pytest.approx(fall, rel=AGREE)
