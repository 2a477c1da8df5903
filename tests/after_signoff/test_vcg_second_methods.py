"""Figures of the last signoff run of the VCG configurations against a hand calculation, at tt_27."""
from pathlib import Path

import pytest

from frieze_tile import sim

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = {"sky130A": "sram8t_vcg_sky130", "ihp-sg13g2": "sram8t_vcg_sg13g2"}
CORNER = "tt_27"


def printed(config, bench, names):
    log = ROOT / "build" / "signoff" / config / "spec" / bench / CORNER / "command.log"
    if not log.is_file():
        pytest.fail(f"{log} is missing: run signoff on {config} first")
    return sim.values(log.read_text(), names)


@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
def test_vcg_read_ratios_against_the_printed_currents(kit_name):
    found = printed(CONFIGS[kit_name], "read", ["current_ratio", "current_ratio_32", "ion_ua", "ioff_pa"])
    on, off = found["ion_ua"] * 1e-6, found["ioff_pa"] * 1e-12
    assert found["current_ratio"] == pytest.approx(on / (15 * off), rel=1e-3)
    assert found["current_ratio_32"] == pytest.approx(on / (31 * off), rel=1e-3)
