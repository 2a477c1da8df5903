import re
from pathlib import Path

from frieze_tile.layout import write_atomic
from frieze_tile.netlist import TOPOLOGY, array_ports
from frieze_tile.views.lef import DIRECTIONS

# xschem's names for the LEF directions
KINDS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}
SUPPLIES = ("VDD", "VSS")
# pin pitch, pin length and box width, in xschem's drawing units
PITCH = 20
STUB = 20
WIDTH = 200

HEADER = """\
v {{xschem version=3.4.5 file_version=1.2
* {name}, written by frieze_tile.views.symbol
}}
G {{}}
K {{type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}}
V {{}}
S {{}}
E {{}}
"""


def direction(port):
    return KINDS[DIRECTIONS.get(port.split("[")[0], "INOUT")]


def pins(ports):
    """Ports grouped into xschem pins: a run of bits of one bus, highest first, becomes BUS[hi:lo]."""
    grouped = []
    for port in ports:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        if match and grouped and grouped[-1][0] == match[1] and grouped[-1][2] == int(match[2]) + 1:
            base, high, _ = grouped[-1]
            grouped[-1] = (base, high, int(match[2]))
        elif match:
            grouped.append((match[1], int(match[2]), int(match[2])))
        else:
            grouped.append((port, None, None))
    names = []
    for base, high, low in grouped:
        if high is None:
            names.append(base)
        elif high == low:
            names.append(f"{base}[{high}]")
        else:
            names.append(f"{base}[{high}:{low}]")
    return names


def symbol_text(name, ports):
    """Inputs stand on the left, outputs and the other signals on the right, VDD on top and VSS
    below. The pins are written in the order of ports, which sets the order of xschem's pin list."""
    names = pins(ports)
    left = [n for n in names if direction(n) == "in"]
    right = [n for n in names if direction(n) != "in" and n not in SUPPLIES]
    height = PITCH * (max(len(left), len(right)) + 1)
    half = WIDTH // 2
    place = {}
    for side, column in ((-1, left), (1, right)):
        for i, pin in enumerate(column):
            place[pin] = (side * (half + STUB), PITCH * (i + 1), side)
    place["VDD"] = (0, -STUB, 0)
    place["VSS"] = (0, height + STUB, 0)

    lines = [HEADER.format(name=name).rstrip("\n")]
    lines += [f"L 4 {-half} 0 {half} 0 {{}}", f"L 4 {half} 0 {half} {height} {{}}",
              f"L 4 {half} {height} {-half} {height} {{}}", f"L 4 {-half} {height} {-half} 0 {{}}"]
    for pin in names:
        x, y, side = place[pin]
        if side:
            edge = side * half
            lines.append(f"L 4 {edge} {y} {x} {y} {{}}")
            anchor, inner = (0, edge + 4) if side < 0 else (1, edge - 4)
            lines.append(f"T {{{pin}}} {inner} {y - 6} 0 {anchor} 0.2 0.2 {{}}")
        else:
            edge = 0 if y < 0 else height
            lines.append(f"L 4 0 {edge} 0 {y} {{}}")
            lines.append(f"T {{{pin}}} 4 {edge + (4 if y < 0 else -16)} 0 0 0.2 0.2 {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction(pin)}}}")
    lines.append(f"T {{@symname}} {-half} {height + 4} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-half} -24 0 0 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


def cell_ports(name, arrays):
    for array, rows, cols in arrays:
        if array == name:
            return array_ports(rows, cols)
    return list(TOPOLOGY[name][0])


def write_symbols(kit_name, names, arrays, out="build"):
    """One symbol for each cell of names, in out/<kit>/symbol; arrays gives (name, rows, columns)."""
    folder = Path(out) / kit_name / "symbol"
    paths = []
    for name in names:
        text = symbol_text(name, cell_ports(name, arrays))
        path = folder / f"{name}.sym"
        write_atomic(path, lambda tmp, text=text: open(tmp, "w").write(text))
        paths.append(path)
    return paths
