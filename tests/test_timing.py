import tomllib

import pytest

from frieze_tile.errors import InputError
from frieze_tile.extracted import CONFIGS
from frieze_tile.kits import KITS, load_kit
from frieze_tile.sizes import default_sizes_file, load_sizes
from frieze_tile.timing import NAMES, Timing, load_timing, timing_from, timing_text

from conftest import ROOT

VCG_CONFIGS = {"sky130A": "sram8t_vcg_sky130", "ihp-sg13g2": "sram8t_vcg_sg13g2"}
GOOD = {"edge_ns": 0.2, "write_pulse_ns": 2, "write_to_read_ns": 20, "precharge_min_ns": 4,
        "read_end_max_ns": 50}


def test_a_good_section_loads_and_writes_back():
    timing = timing_from(GOOD, "test")
    assert timing == Timing(0.2, 2.0, 20.0, 4.0, 50.0)
    assert timing.rwl_wait_max_ns(5.0) == 45.0
    text = timing_text(timing)
    assert all(f"{name} = " in text for name in NAMES)


@pytest.mark.parametrize("change", [
    {"edge_ns": None}, {"extra_ns": 1.0}, {"write_pulse_ns": 0}, {"precharge_min_ns": -1.0},
    {"write_to_read_ns": "20"}, {"read_end_max_ns": True}, {"edge_ns": float("nan")},
], ids=["missing", "unknown", "zero", "negative", "text", "bool", "nan"])
def test_a_missing_or_garbled_rule_fails(change):
    data = dict(GOOD)
    for key, value in change.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    with pytest.raises(InputError):
        timing_from(data, "test")


def test_a_pulse_no_longer_than_the_edge_fails():
    assert timing_from({**GOOD, "precharge_min_ns": 0.25}, "test").precharge_min_ns == 0.25
    with pytest.raises(InputError, match="precharge_min_ns"):
        timing_from({**GOOD, "precharge_min_ns": 0.2}, "test")


def test_a_read_that_ends_before_it_can_be_sampled_fails():
    timing = timing_from({**GOOD, "read_end_max_ns": 5}, "test")
    with pytest.raises(InputError, match="leaves no time"):
        timing.rwl_wait_max_ns(5.0)


def test_a_missing_section_or_file_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        timing_from(None, "test")
    with pytest.raises(InputError, match="missing"):
        load_timing(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[timing\nedge_ns = ")
    with pytest.raises(InputError, match="not valid TOML"):
        load_timing(garbled)


@pytest.mark.parametrize("name", KITS)
def test_each_designs_file_holds_the_rules_and_loads_as_sizes(name):
    path = default_sizes_file(name)
    assert load_timing(path).precharge_min_ns <= 5
    load_sizes(path, load_kit(name))


@pytest.mark.parametrize("name", KITS)
def test_the_own_rows_of_signoff_hold_the_design_to_its_rules(name):
    config = ROOT / "signoff" / f"{CONFIGS[name]}.toml"
    data = tomllib.loads(config.read_text())
    rows = {row["name"]: row for row in data["spec"]}
    timing = load_timing(default_sizes_file(name))
    assert rows["write_settle"]["max"] == timing.write_to_read_ns
    assert rows["write_settle_mismatch"]["max"] == timing.write_to_read_ns
    assert rows["precharge_time"]["max"] == timing.precharge_min_ns
    assert timing.precharge_min_ns <= 5
    cells = {bench["name"]: bench["cell"] for bench in data["bench"]}
    assert cells["settle"] == "sram8t_tile" and cells["precharge"] == "sram8t_col16"


@pytest.mark.parametrize("name", KITS)
def test_the_vcg_precharge_row_holds_the_array_to_the_least_pre_n_low_time(name):
    config = ROOT / "signoff" / f"{VCG_CONFIGS[name]}.toml"
    data = tomllib.loads(config.read_text())
    rows = {row["name"]: row for row in data["spec"]}
    timing = load_timing(default_sizes_file(name))
    assert rows["vcg_precharge_time"]["max"] == timing.precharge_min_ns
    assert rows["write_settle"]["max"] == timing.write_to_read_ns
    cells = {bench["name"]: bench["cell"] for bench in data["bench"]}
    assert cells["vcg_precharge"] == "sram8t_vcg_array_16x16"


def test_the_read_under_mismatch_keeps_the_locked_read_access_limit():
    config = tomllib.loads((ROOT / "signoff" / "sram8t_sky130.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "sram8t_sky130.limits.toml").read_text())
    own = {row["name"]: row for row in config["spec"]}
    locked = {row["name"]: row for row in limits["spec"]}
    assert own["read_access_mismatch"]["max"] == locked["read_access"]["max"]
    assert own["read_access_mismatch"]["figure"] == locked["read_access"]["figure"]
    assert own["read_access_mismatch"]["samples"] == 40 and own["write_settle_mismatch"]["samples"] == 40
