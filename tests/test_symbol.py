import os
import re
import shutil
import subprocess

import pytest

from frieze_tile.build import ARRAYS
from frieze_tile.views.__main__ import SYMBOLS
from frieze_tile.views.symbol import pins, write_symbols

DIRECTIONS = {"WWL": "in", "RWL": "in", "PRE_N": "in", "RBL": "out"}
# a top level port of the opposite direction drives each pin, so that xschem finds no undriven net
PORTS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
SCHEMATIC = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PROBE = """\
set out [open pins.txt w]
puts $out [xschem pinlist x1]
close $out
set netlist_dir [pwd]/netlist
exit [xschem netlist]
"""


def expand(name):
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if not match:
        return [name]
    high, low = int(match[2]), int(match[3])
    return [f"{match[1]}[{i}]" for i in range(high, low - 1, -1)]


def schematic_ports(built, name):
    text = (built / "spice" / f"{name}.spice").read_text()
    return next(line for line in text.splitlines() if line.startswith(f".subckt {name} ")).split()[2:]


def symbol_pins(path):
    """(name, dir, x, y) of each pin box, in the order of the file."""
    found = []
    for x0, y0, x1, y1, name, direction in re.findall(
            r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$", path.read_text(), re.M):
        found.append((name, direction, (float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2))
    return found


@pytest.fixture
def symbols(built, tmp_path):
    return {path.stem: path for path in write_symbols(built.name, SYMBOLS, ARRAYS, out=tmp_path)}


def test_buses_are_grouped_highest_bit_first():
    assert pins(["WWL[2]", "WWL[1]", "WWL[0]", "WBL[0]", "PRE_N", "RBL[1]", "RBL[0]"]) == [
        "WWL[2:0]", "WBL[0]", "PRE_N", "RBL[1:0]"]
    assert pins(["A[0]", "A[1]"]) == ["A[0]", "A[1]"]


def test_each_symbol_has_the_ports_of_the_schematic_in_order(built, symbols):
    assert sorted(symbols) == sorted(SYMBOLS)
    for name, path in symbols.items():
        assert path.read_text().startswith(f"v {{xschem version=3.4.5 file_version=1.2\n* {name}, written by ")
        found = symbol_pins(path)
        assert [bit for pin in found for bit in expand(pin[0])] == schematic_ports(built, name)
        assert [pin[1] for pin in found] == [DIRECTIONS.get(pin[0].split("[")[0], "inout") for pin in found]


def test_xschem_loads_each_symbol_and_lists_the_schematic_ports(built, symbols, tmp_path):
    """xschem netlists one instance of each symbol, in batch and without a display."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    for name, path in symbols.items():
        folder = tmp_path / "xschem" / name
        folder.mkdir(parents=True)
        shutil.copyfile(path, folder / path.name)
        lines = [SCHEMATIC.rstrip("\n"), f"C {{{path.name}}} 0 0 0 0 {{name=x1}}"]
        for i, (pin, direction, x, y) in enumerate(symbol_pins(path)):
            lines.append(f"C {{{PORTS[direction]}}} {x:g} {y:g} 0 0 {{name=p{i} lab={pin}}}")
        (folder / "top.sch").write_text("\n".join(lines) + "\n")
        (folder / "probe.tcl").write_text(PROBE)
        result = subprocess.run(["xschem", "-x", "-s", "--tcl", "set undo_type memory", "--script", "probe.tcl",
                                 "top.sch"], cwd=folder, env={**os.environ, "HOME": str(home)},
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, f"{name}: xschem exited {result.returncode}: {result.stderr.strip()}"
        listed = re.findall(r"name=(\S+) dir=(\w+)", (folder / "pins.txt").read_text())
        assert listed == [(pin[0], pin[1]) for pin in symbol_pins(path)]
        # xschem folds long lines onto continuation lines
        netlist = re.sub(r"\n\+", " ", (folder / "netlist" / "top.spice").read_text())
        subckt = next(line for line in netlist.splitlines() if line.startswith(f".subckt {name} "))
        assert subckt.split()[2:] == schematic_ports(built, name)
