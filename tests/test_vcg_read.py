import numpy as np
import pytest

from frieze_tile import benches, sim
from frieze_tile.measure import MeasureError

VDD = 0.9


class LoggedRun:
    """A bench run whose simulator writes planted outputs and returns a planted log."""

    def __init__(self, folder, plants, supply=VDD):
        self.folder, self.plants, self.supply, self.corner = folder, plants, supply, "tt_27"

    def deck(self, template, name, **values):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder, self.plants[name](folder, values) or ""


def on_log(current, vq=0.0, vqb=VDD):
    def plant(folder, values):
        return f"irbl = {current:g}\nvq = {vq:g}\nvqb = {vqb:g}\n"
    return plant


def sweep(currents, q, steps=11):
    """A planted RBL sweep from 0 to VDD whose current runs through the given points."""
    def plant(folder, values):
        rbl = np.linspace(0.0, VDD, steps)
        irbl = np.interp(rbl, np.linspace(0.0, VDD, len(currents)), currents)
        stored = np.full_like(rbl, q * VDD), np.full_like(rbl, (1 - q) * VDD)
        np.savetxt(folder / "read_leak.txt", np.column_stack([rbl, irbl, rbl, stored[0], rbl, stored[1]]))
    return plant


def measure(tmp_path, on=20e-6, leak0=(-2e-12, -1e-12, 0.0), leak1=(0.0, 0.5e-12, 1e-12)):
    plants = {"read_rwl1_q0": on_log(on), "read_leak_q0": sweep(leak0, 0), "read_leak_q1": sweep(leak1, 1)}
    return benches.vcg_read(LoggedRun(tmp_path, plants))


def test_ratio_takes_the_largest_magnitude_over_the_sweep(tmp_path):
    figures = measure(tmp_path)
    assert figures["ioff_pa"] == pytest.approx(2.0)
    assert figures["ioff_signed_pa"] == pytest.approx(-2.0)
    assert figures["ioff_rbl_v"] == pytest.approx(0.0)
    assert figures["ioff_q"] == 0
    assert figures["current_ratio"] == pytest.approx(20e-6 / (15 * 2e-12))
    assert figures["current_ratio_32"] == pytest.approx(20e-6 / (31 * 2e-12))


@pytest.mark.parametrize("leak0, leak1, state, at", [
    ((-1e-12, 0.0), (0.0, 3e-12), 1, VDD),
    ((-3e-12, 0.0), (0.0, 1e-12), 0, 0.0),
])
def test_the_worse_stored_value_sets_the_ratio_in_both_orders(tmp_path, leak0, leak1, state, at):
    figures = measure(tmp_path, leak0=leak0, leak1=leak1)
    assert figures["ioff_q"] == state
    assert figures["ioff_pa"] == pytest.approx(3.0)
    assert figures["ioff_rbl_v"] == pytest.approx(at)


def test_leakage_that_vanishes_at_the_ends_is_still_found_in_the_middle(tmp_path):
    figures = measure(tmp_path, leak0=(0.0, 4e-12, 0.0), leak1=(0.0, 0.0))
    assert figures["ioff_pa"] == pytest.approx(4.0)
    assert figures["ioff_rbl_v"] == pytest.approx(VDD / 2)


@pytest.mark.parametrize("scale, above", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_a_leakage_just_either_side_of_the_ratio_of_100(tmp_path, scale, above):
    on = 30e-9
    figures = measure(tmp_path, on=on, leak0=(0.0, scale * on / (100 * 15)), leak1=(0.0, 0.0))
    assert (figures["current_ratio"] >= 100) == above
    assert figures["current_ratio"] == pytest.approx(100 / scale)


def test_no_read_current_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not discharge"):
        measure(tmp_path, on=-1e-9)


def test_no_leakage_at_all_fails(tmp_path):
    with pytest.raises(MeasureError, match="leaks nothing"):
        measure(tmp_path, leak0=(0.0, 0.0), leak1=(0.0, 0.0))


def test_a_cell_that_flips_during_the_sweep_fails(tmp_path):
    def flipped(folder, values):
        rbl = np.linspace(0.0, VDD, 11)
        q = np.where(rbl > 0.5, VDD, 0.0)
        np.savetxt(folder / "read_leak.txt", np.column_stack([rbl, np.full_like(rbl, 1e-12), rbl, q, rbl, VDD - q]))
    plants = {"read_rwl1_q0": on_log(20e-6), "read_leak_q0": flipped, "read_leak_q1": sweep((0.0, 1e-12), 1)}
    with pytest.raises(MeasureError, match="lost its value"):
        benches.vcg_read(LoggedRun(tmp_path, plants))


def test_a_missing_sweep_fails(tmp_path):
    plants = {"read_rwl1_q0": on_log(20e-6), "read_leak_q0": lambda folder, values: None,
              "read_leak_q1": sweep((0.0, 1e-12), 1)}
    with pytest.raises(sim.SimulationError, match="missing"):
        benches.vcg_read(LoggedRun(tmp_path, plants))


def test_a_garbled_sweep_fails(tmp_path):
    def garbled(folder, values):
        (folder / "read_leak.txt").write_text("0 1e-12 0 0 0\nnot a number\n")
    plants = {"read_rwl1_q0": on_log(20e-6), "read_leak_q0": garbled, "read_leak_q1": sweep((0.0, 1e-12), 1)}
    with pytest.raises(sim.SimulationError):
        benches.vcg_read(LoggedRun(tmp_path, plants))


def test_a_garbled_read_current_fails(tmp_path):
    plants = {"read_rwl1_q0": lambda folder, values: "irbl = nan-ish\nvq = 0\nvqb = 0.9\n",
              "read_leak_q0": sweep((0.0, 1e-12), 0), "read_leak_q1": sweep((0.0, 1e-12), 1)}
    with pytest.raises(sim.SimulationError, match="not a number"):
        benches.vcg_read(LoggedRun(tmp_path, plants))


def test_the_tile_deck_instantiates_the_tile_named_by_the_run(tmp_path):
    text = sim.render("read_leak.sp.j2", header="h", netlist="n", corner="tt_27", supply="0.9", q=0,
                      step="0.0009", vq="0", vqb="0.9", cell="sram8t_vcg_tile",
                      dut=" ".join(p.lower() for p in benches.TILE_PORTS["sram8t_vcg_tile"]))
    assert "xdut wwl rwl rgnd wbl wblb rbl vdd vss q qb sram8t_vcg_tile" in text
    assert text.startswith("* sram8t_vcg_tile ")
