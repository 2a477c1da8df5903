import subprocess
import sys

import numpy as np
import pytest

from frieze_tile import benches, sim
from frieze_tile.kits import load_kit
from frieze_tile.measure import MeasureError
from conftest import ROOT

RESISTOR = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let vb = v(b)
print vb
{last}
.endc
.end
"""


def bench(*args, env=None):
    return subprocess.run([sys.executable, "-m", "frieze_tile.benches", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def test_bench_outside_signoff_stops():
    env = {k: v for k, v in __import__("os").environ.items() if not k.startswith("SIGNOFF_")}
    result = bench("hold", "--kit", "sky130A", env=env)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and result.stdout == ""


def test_bench_of_a_wrong_kit_stops():
    result = bench("hold", "--kit", "nokit")
    assert result.returncode == 1
    assert "sky130A" in result.stderr and "ihp-sg13g2" in result.stderr


def test_run_reads_a_clean_deck(tmp_path):
    log = sim.run(RESISTOR.format(last=f"echo {sim.DONE}"), tmp_path, load_kit("sky130A"), "divider")
    assert sim.values(log, ["vb"])["vb"] == pytest.approx(0.5)


def test_run_without_its_closing_echo_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="closing echo"):
        sim.run(RESISTOR.format(last=""), tmp_path, load_kit("sky130A"), "divider")


def test_run_with_an_error_fails(tmp_path):
    deck = RESISTOR.format(last=f"print v(nowhere)\necho {sim.DONE}")
    with pytest.raises(sim.SimulationError):
        sim.run(deck, tmp_path, load_kit("sky130A"), "divider")


def test_printed_values():
    assert sim.values("ivdd = 1.5e-12\nvq = 0.9\n", ["ivdd", "vq"]) == {"ivdd": 1.5e-12, "vq": 0.9}
    with pytest.raises(sim.SimulationError, match="0 times"):
        sim.values("vq = 0.9\n", ["ivdd"])
    with pytest.raises(sim.SimulationError, match="2 times"):
        sim.values("vq = 0.9\nvq = 0.8\n", ["vq"])
    with pytest.raises(sim.SimulationError, match="not a number"):
        sim.values("vq = nine\n", ["vq"])


def test_wrdata_table(tmp_path):
    path = tmp_path / "t.txt"
    np.savetxt(path, [[0, 1, 0, 2], [1, 3, 1, 4]])
    scale, columns = sim.table(path, ["a", "b"])
    assert list(scale) == [0, 1] and list(columns["b"]) == [2, 4]
    with pytest.raises(sim.SimulationError, match="columns"):
        sim.table(path, ["a"])
    np.savetxt(path, [[0, 1, 0, 2], [1, 3, 2, 4]])
    with pytest.raises(sim.SimulationError, match="scale"):
        sim.table(path, ["a", "b"])
    path.write_text("0 1 0 x\n1 3 1 4\n")
    with pytest.raises(sim.SimulationError, match="cannot be read"):
        sim.table(path, ["a", "b"])
    with pytest.raises(sim.SimulationError, match="missing"):
        sim.table(tmp_path / "none.txt", ["a", "b"])


def test_held_value_just_inside_and_just_past():
    benches.check_held("q1", 1, 0.811, 0.089, 0.9)
    with pytest.raises(MeasureError, match="lost its value"):
        benches.check_held("q1", 1, 0.809, 0.089, 0.9)
    with pytest.raises(MeasureError, match="lost its value"):
        benches.check_held("q0", 0, 0.091, 0.85, 0.9)
