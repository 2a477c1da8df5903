"""Bits of the Verilog model against the pattern bench of the last signoff run, on both kits."""
import re
import tomllib
from pathlib import Path

import pytest

from frieze_tile.benches import pattern
from frieze_tile.benches.access import access_limit_ns
from frieze_tile.extracted import CONFIGS
from frieze_tile.sim import SimulationError
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing
from frieze_tile.views.verilog import pwl_events, simulate
# imported under another name, so that pytest does not collect it
from frieze_tile.views.verilog import testbench as bench_text

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt_27", "ss_m40", "ff_125")
SOURCE = re.compile(r"^v(\w+) \1 0 pwl\((.*)\)$", re.M)


def corner_supply(kit_name, corner):
    path = ROOT / "signoff" / f"{CONFIGS[kit_name]}.limits.toml"
    rows = [row for row in tomllib.loads(path.read_text()).get("corner", []) if row.get("name") == corner]
    if len(rows) != 1 or "vdd" not in rows[0]:
        pytest.fail(f"{path}: corner {corner} with its vdd is not listed once")
    return float(rows[0]["vdd"])


def signoff_run(kit_name, corner):
    folder = ROOT / "build" / "signoff" / CONFIGS[kit_name] / "spec" / "pattern" / corner / "pattern"
    for name in ("pattern.sp", "pattern.txt"):
        if not (folder / name).is_file():
            pytest.fail(f"{folder / name} is missing: run signoff on {CONFIGS[kit_name]} first")
    return folder


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
def test_the_model_reads_the_bits_of_the_pattern_bench(kit_name, corner, tmp_path):
    supply = corner_supply(kit_name, corner)
    schedule = pattern.sequence(supply, load_timing(default_sizes_file(kit_name)), access_limit_ns(kit_name))
    folder = signoff_run(kit_name, corner)

    # A signoff run made under older timing rules drove other waves, so it fails here.
    driven = dict(SOURCE.findall((folder / "pattern.sp").read_text()))
    assert driven == schedule.texts(), "the signoff deck's waves differ from sequence(): run signoff again"

    # bits of the transistors
    try:
        time, rbl = pattern.waves_file(folder)
    except SimulationError as err:
        pytest.fail(str(err))
    found = pattern.bits(time, rbl, schedule.reads, supply)
    assert len(found) == pattern.COLS * len(schedule.reads), "a read's sample lies outside the signoff trace"

    # bits of the committed model
    views = ROOT / "views" / kit_name
    sources = [views / "sram8t_array.v", views / f"{pattern.ARRAY}.v"]
    sample_at = {label: sample for label, _, sample, _ in schedule.reads}
    bench = bench_text(pwl_events(schedule.points(), supply / 2), sample_at.values(), rows=pattern.ROWS,
                       cols=pattern.COLS, module=pattern.ARRAY)
    modelled = simulate(sources, bench, tmp_path)

    misses = []
    for label, _, column, _, got in found:
        word = modelled.get(round(sample_at[label], 3))
        if word is None:
            pytest.fail(f"the model printed no sample for {label}")
        bit = word[pattern.COLS - 1 - column]
        if bit != ("?" if got is None else str(got)):
            misses.append(f"{label} column {column}: transistors {'undecided' if got is None else got}, model {bit}")
    assert not misses, "; ".join(misses)
