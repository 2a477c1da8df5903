"""The gates and nets of the predecoders and row decoders, which their layout and their schematic
are both written from."""

from dataclasses import dataclass, replace
from pathlib import Path

from frieze_tile.layout import write_atomic
from frieze_tile.netlist import LOGIC_PORTS, device, logic_devices
from frieze_tile.sizes import DRIVER_STAGES, ROWDEC, Sizes

SUPPLIES = ("VDD", "VSS")
# the gate cells of the decoders, by role; the wordline driver has one cell for each stage
GATES = {"address": "sram8t_dec_address", "predecode": "sram8t_dec_predecode", "line": "sram8t_dec_line",
         "select": "sram8t_dec_select"}
DRIVERS = tuple(f"sram8t_dec_driver{i + 1}" for i in range(DRIVER_STAGES))
# the logic cell that each gate cell is drawn as
LOGIC_CELL = {**{GATES[role]: ROWDEC[role] for role in GATES}, **{name: "inv" for name in DRIVERS}}
WRITE, READ = "W", "R"
WORDLINES = {WRITE: "WWL", READ: "RWL"}
ENABLES = {WRITE: "WEN", READ: "REN"}
ADDRESSES = {WRITE: "WA", READ: "RA"}


@dataclass(frozen=True)
class Predecoder:
    """A predecoder of bits address bits into 2**bits lines, each the AND of one literal of every
    bit, and of EN where enable is set."""

    name: str
    bits: int
    enable: bool

    @property
    def lines(self):
        return 2 ** self.bits

    def ports(self):
        return ([f"A[{b}]" for b in reversed(range(self.bits))] + (["EN"] if self.enable else [])
                + [f"P[{k}]" for k in reversed(range(self.lines))] + list(SUPPLIES))


PREDECODERS = {p.name: p for p in (Predecoder("sram8t_predecode_2x4", 2, True),
                                   Predecoder("sram8t_predecode_3x8", 3, False))}


@dataclass(frozen=True)
class Decoder:
    """A write and a read row decoder of rows rows, side by side. Each takes its address through two
    predecoders, low bits first; the first is gated by the decoder's enable, and so is the second
    where it has an enable input of its own."""

    name: str
    rows: int
    predecoders: tuple

    @property
    def bits(self):
        return sum(PREDECODERS[p].bits for p in self.predecoders)

    def ports(self):
        ports = []
        for side in (WRITE, READ):
            ports += [f"{ADDRESSES[side]}[{b}]" for b in reversed(range(self.bits))] + [ENABLES[side]]
        for side in (WRITE, READ):
            ports += [f"{WORDLINES[side]}[{r}]" for r in reversed(range(self.rows))]
        return ports + list(SUPPLIES)


DECODERS = {d.name: d for d in (Decoder("sram8t_rowdec_16", 16, ("sram8t_predecode_2x4", "sram8t_predecode_2x4")),
                                Decoder("sram8t_rowdec_32", 32, ("sram8t_predecode_2x4", "sram8t_predecode_3x8")))}


def literal(bit, value):
    """The net of address bit's true or complement literal inside a predecoder."""
    return f"A{bit}" if value else f"A{bit}B"


@dataclass(frozen=True)
class Gate:
    """One gate of a row: its cell, the net on each port, and where it stands (a slot name)."""

    slot: str
    cell: str
    nets: dict


def predecoder_gates(p):
    """The gates of each row of predecoder p, bottom to top.

    Row k makes line k: a NAND3 of the literals of bits 0 and 1 and of EN or bit 2's literal, then
    the line inverter. The inverters of bits 0 and 1 stand left of the NAND3 in rows 0 and 1. The
    inverter of bit 2 stands right of the line inverter in row 4, whose NAND3 takes bit 2's true
    literal, so that one track carries that literal to the NAND3 and the inverter."""
    inverters = {b if b < 2 else 2 ** b: b for b in range(p.bits)}
    rows = []
    for k in range(p.lines):
        third = "EN" if p.enable else literal(2, (k >> 2) & 1)
        gates = [Gate("nand", GATES["predecode"], {"A": literal(0, k & 1), "B": literal(1, (k >> 1) & 1),
                                                   "C": third, "Y": f"N{k}"}),
                 Gate("line", GATES["line"], {"A": f"N{k}", "Y": f"P{k}"})]
        if k in inverters:
            b = inverters[k]
            gates.append(Gate("left" if b < 2 else "right", GATES["address"], {"A": f"A{b}", "Y": f"A{b}B"}))
        rows.append(gates)
    return rows


def groups(d):
    """The predecoded groups of decoder d as (predecoder, first address bit)."""
    found, bit = [], 0
    for name in d.predecoders:
        found.append((PREDECODERS[name], bit))
        bit += PREDECODERS[name].bits
    return found


def line_net(side, group, index):
    """A predecoded line of one side of the decoder: group 0 is the first predecoder's."""
    return f"{side}{'PQ'[group]}{index}"


def row_gates(d, side, row):
    """The select NAND2 and the driver of one side's row: the later, enable-gated line of the first
    group goes to input B, whose nfet lies next to the output."""
    first = groups(d)[0][0]
    a, b = row % first.lines, row // first.lines
    nets = [f"{side}S{row}", f"{side}D1_{row}", f"{side}D2_{row}", f"{WORDLINES[side]}[{row}]"]
    gates = [Gate("select", GATES["select"], {"A": line_net(side, 1, b), "B": line_net(side, 0, a), "Y": nets[0]})]
    for i, cell in enumerate(DRIVERS):
        gates.append(Gate(f"driver{i + 1}", cell, {"A": nets[i], "Y": nets[i + 1]}))
    return gates


def gate_sizes(sizes, role):
    """A sizes view that holds one [rowdec] gate as the logic cell that it is drawn as, so that the
    logic cell generator and its schematic read the gate's own devices."""
    entry = sizes.rowdec[role]
    cell = ROWDEC[role]
    return Sizes(sizes.path, {f"{cell}_n": entry.nfet, f"{cell}_p": entry.pfet}, {cell: entry})


def gate_roles(sizes):
    """Every gate cell with its role, logic cell and finger count."""
    found = {name: (role, ROWDEC[role], sizes.rowdec[role].fingers) for role, name in GATES.items()}
    for name, fingers in zip(DRIVERS, sizes.rowdec["driver"].fingers):
        found[name] = ("driver", "inv", fingers)
    return found


def gate_subckt(kit, sizes, name):
    role, cell, fingers = gate_roles(sizes)[name]
    view = gate_sizes(sizes, role)
    view = replace(view, logic={cell: replace(view.logic[cell], fingers=fingers)})
    lines = [f".subckt {name} {' '.join(LOGIC_PORTS[cell])}"]
    lines += [device(kit, view, *entry) for entry in logic_devices(view, cell, fingers)]
    return "\n".join(lines + [f".ends {name}"])


def instance(tag, gate):
    ports = LOGIC_PORTS[LOGIC_CELL[gate.cell]]
    return f"X{tag} {' '.join(gate.nets.get(port, port) for port in ports)} {gate.cell}"


def predecoder_subckt(p):
    lines = [f".subckt {p.name} {' '.join(p.ports())}"]
    for k, gates in enumerate(predecoder_gates(p)):
        for gate in gates:
            lines.append(instance(f"{gate.slot.upper()}{k}", bind(gate, predecoder_ports(p))))
    return "\n".join(lines + [f".ends {p.name}"])


def predecoder_ports(p):
    """Predecoder nets that are its ports, by the name of the port."""
    found = {f"A{b}": f"A[{b}]" for b in range(p.bits)}
    found.update({f"P{k}": f"P[{k}]" for k in range(p.lines)})
    return found


def bind(gate, names):
    return Gate(gate.slot, gate.cell, {port: names.get(net, net) for port, net in gate.nets.items()})


def decoder_subckt(d):
    lines = [f".subckt {d.name} {' '.join(d.ports())}"]
    for side in (WRITE, READ):
        for group, (p, first) in enumerate(groups(d)):
            nets = [f"{ADDRESSES[side]}[{first + b}]" for b in reversed(range(p.bits))]
            nets += [ENABLES[side]] if p.enable else []
            nets += [line_net(side, group, k) for k in reversed(range(p.lines))]
            lines.append(f"X{side}PRE{group} {' '.join(nets + list(SUPPLIES))} {p.name}")
        for row in range(d.rows):
            for gate in row_gates(d, side, row):
                lines.append(instance(f"{side}{gate.slot.upper()}_{row}", gate))
    return "\n".join(lines + [f".ends {d.name}"])


def schematic_text(kit, sizes, name):
    """The subcircuit of a predecoder or decoder with every subcircuit that it instantiates."""
    parts = [gate_subckt(kit, sizes, gate) for gate in LOGIC_CELL]
    if name in PREDECODERS:
        parts.append(predecoder_subckt(PREDECODERS[name]))
    else:
        d = DECODERS[name]
        parts += [predecoder_subckt(PREDECODERS[p]) for p in dict.fromkeys(d.predecoders)]
        parts.append(decoder_subckt(d))
    return "\n".join(parts) + "\n"


def write_schematic(kit, sizes, name, path):
    text = (f"* {name}, {kit.name}, written by frieze_tile.decoder from {Path(sizes.path).name}\n"
            + schematic_text(kit, sizes, name))
    write_atomic(path, lambda tmp: open(tmp, "w").write(text))
