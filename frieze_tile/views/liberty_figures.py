"""Figures that the datasheet states from a Liberty file: delay arcs, setup and hold, pulse widths,
pin capacitance and leakage, in ns, fF and nW."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from frieze_tile.errors import InputError
from frieze_tile.liberty import reader

TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3}
POWER_UNITS = {"pw": 1e-3, "nw": 1.0, "uw": 1e3, "mw": 1e6}
CELL_TABLES = ("cell_rise", "cell_fall")
DELAY_TABLES = CELL_TABLES + ("rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class LibertyError(InputError):
    """A Liberty file that cannot be read, or lacks a figure that the datasheet states."""


@dataclass(frozen=True)
class Arc:
    """One timing table of a pin: its least and greatest value, in ns."""
    pin: str
    related: str
    timing_type: str
    table: str
    least: float
    greatest: float


@dataclass(frozen=True)
class CellFigures:
    corner: str
    temperature: float
    voltage: float
    delays: tuple
    constraints: tuple
    pulse_widths: tuple
    capacitance: dict
    leakage_nw: float


def number(value, what, where):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {what} {value!r} is not a number") from None
    if not math.isfinite(result):
        raise LibertyError(f"{where}: {what} {value!r} is not a number")
    return result


def unit(value, units, what, where):
    """Scale of a unit such as '1ns' or (1, pf) into the datasheet's unit."""
    text = "".join(value).replace(" ", "") if isinstance(value, list) else str(value)
    match = re.fullmatch(r"([0-9.]+),?([a-zA-Z]+)", text)
    if match is None or match.group(2).lower() not in units:
        raise LibertyError(f"{where}: {what} {value!r} is not one of {', '.join(units)}")
    return number(match.group(1), what, where) * units[match.group(2).lower()]


def table_values(group, where):
    rows = group.attributes.get("values")
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"{where}: table {group.kind} has no values")
    found = [[number(item, f"a value of {group.kind}", where) for item in row.replace(" ", "").split(",")]
             for row in rows]
    if len({len(row) for row in found}) != 1:
        raise LibertyError(f"{where}: table {group.kind} has rows of unequal length")

    # a table of one row runs along index_1, one of several rows has a row for each index_1 entry
    axes = (("index_1", len(found[0])),) if len(found) == 1 else (("index_1", len(found)),
                                                                 ("index_2", len(found[0])))
    for index, count in axes:
        axis = group.attributes.get(index)
        if axis is None:
            continue
        listed = len(",".join(axis).split(","))
        if listed != count:
            raise LibertyError(f"{where}: table {group.kind} has {count} entries along {index}, which lists {listed}")
    return [value for row in found for value in row]


def pins(cell):
    """Pin groups of a cell, with the pins of each bus, as (name, group, direction)."""
    found = []
    for kind in ("pin", "bus"):
        for group in cell.find(kind):
            name = group.names[0] if group.names else ""
            direction = group.attributes.get("direction")
            found.append((name, group, direction))
            for inner in group.find("pin"):
                found.append((inner.names[0] if inner.names else "", inner,
                              inner.attributes.get("direction", direction)))
    return found


def bus_holders(cell):
    return {group.names[0] for group in cell.find("bus") if group.names and group.find("pin")}


def corner_temperature(corner):
    match = re.fullmatch(r"[a-z]+_(m?)(\d+)", corner)
    if match is None:
        raise LibertyError(f"corner {corner!r} does not name its temperature as in tt_m40 or ss_125")
    return -float(match.group(2)) if match.group(1) else float(match.group(2))


def read_cell(path, cell, corner, supply):
    """Figures of one cell at one corner from a Liberty file; every group that the datasheet
    states must be present, and the file must be made at the corner's temperature and supply."""
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise LibertyError(f"{where} cannot be read: {err}") from None
    try:
        library = reader.parse(text, where)
    except InputError as err:
        raise LibertyError(str(err)) from None
    attributes = library.attributes
    for name in ("time_unit", "capacitive_load_unit", "leakage_power_unit", "nom_temperature", "nom_voltage"):
        if name not in attributes:
            raise LibertyError(f"{where}: the library has no {name}")
    time_scale = unit(attributes["time_unit"], TIME_UNITS, "time_unit", where)
    capacitance_scale = unit(attributes["capacitive_load_unit"], CAPACITANCE_UNITS, "capacitive_load_unit", where)
    power_scale = unit(attributes["leakage_power_unit"], POWER_UNITS, "leakage_power_unit", where)
    temperature = number(attributes["nom_temperature"], "nom_temperature", where)
    voltage = number(attributes["nom_voltage"], "nom_voltage", where)
    if temperature != corner_temperature(corner):
        raise LibertyError(f"{where}: nom_temperature is {temperature:g}, but corner {corner} is at "
                           f"{corner_temperature(corner):g} C")
    if abs(voltage - supply) > 1e-6:
        raise LibertyError(f"{where}: nom_voltage is {voltage:g} V, but the specification's supply is {supply:g} V")

    cells = library.find("cell", cell)
    if len(cells) != 1:
        raise LibertyError(f"{where}: {len(cells)} cell groups named {cell}, expected one")
    group = cells[0]

    delays, constraints, pulse_widths, capacitance = [], [], [], {}
    for name, pin, direction in pins(group):
        if direction in ("input", "inout") and "capacitance" in pin.attributes:
            capacitance[name] = number(pin.attributes["capacitance"], f"capacitance of {name}", where) \
                * capacitance_scale
        for edge in ("high", "low"):
            key = f"min_pulse_width_{edge}"
            if key in pin.attributes:
                width = number(pin.attributes[key], f"{key} of {name}", where) * time_scale
                pulse_widths.append(Arc(name, name, key, key, width, width))
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise LibertyError(f"{where}: a timing group of pin {name} has no related_pin")
            timing_type = timing.attributes.get("timing_type", "combinational")
            tables = [table for table in timing.groups if table.kind in DELAY_TABLES + CONSTRAINT_TABLES]
            if not tables:
                raise LibertyError(f"{where}: the {timing_type} arc of {name} from {related} holds no delay "
                                   f"or constraint table")
            for table in tables:
                values = [value * time_scale for value in table_values(table, f"{where}, pin {name}")]
                arc = Arc(name, related, timing_type, table.kind, min(values), max(values))
                if table.kind in DELAY_TABLES:
                    delays.append(arc)
                elif timing_type.startswith("min_pulse_width"):
                    pulse_widths.append(arc)
                else:
                    constraints.append(arc)

    if "cell_leakage_power" in group.attributes:
        leakage = number(group.attributes["cell_leakage_power"], "cell_leakage_power", where) * power_scale
    else:
        states = [number(power.attributes.get("value"), "a leakage_power value", where)
                  for power in group.find("leakage_power")]
        if not states:
            raise LibertyError(f"{where}: cell {cell} states no leakage")
        leakage = max(states) * power_scale

    # a bus that lists its bits carries its capacitance on each bit
    holders = bus_holders(group)
    inputs = [name for name, _, direction in pins(group) if direction == "input" and name not in holders]
    lacking = [name for name in inputs if name not in capacitance]
    if lacking:
        raise LibertyError(f"{where}: input pins {', '.join(lacking)} have no capacitance")
    # a transition table without a delay table is not an arc
    cell_tables = [arc for arc in delays if arc.table in CELL_TABLES]
    for what, found in (("delay arc", cell_tables), ("pulse width", pulse_widths)):
        if not found:
            raise LibertyError(f"{where}: cell {cell} has no {what}")
    for kind in ("setup", "hold"):
        if not any(arc.timing_type.startswith(kind) for arc in constraints):
            raise LibertyError(f"{where}: cell {cell} has no {kind} constraint")
    return CellFigures(corner, temperature, voltage, tuple(delays), tuple(constraints), tuple(pulse_widths),
                       capacitance, leakage)


@dataclass(frozen=True)
class Span:
    """Tables of one bus and kind: the pins and related pins they cover, and the least and
    greatest value over all of them."""
    pins: str
    related: str
    kind: str
    count: int
    least: float
    greatest: float


def bus_of(name):
    return name.split("[", 1)[0]


def label(names):
    """Pin names as the datasheet prints them: a bus of several bits as WWL[*], a single bit by name."""
    buses = {}
    for name in names:
        buses.setdefault(bus_of(name), set()).add(name)
    return ", ".join(f"{bus}[*]" if len(bits) > 1 else next(iter(bits)) for bus, bits in buses.items())


def spans(arcs, key, kind):
    """Arcs grouped by key, in the order of their first arc, each group with its least and
    greatest value."""
    groups = {}
    for arc in arcs:
        groups.setdefault(key(arc), []).append(arc)
    return [Span(label(arc.pin for arc in members), label(arc.related for arc in members), kind(members[0]),
                 len(members), min(arc.least for arc in members), max(arc.greatest for arc in members))
            for members in groups.values()]


def capacitance_spans(capacitance):
    """Pin capacitance grouped by bus, with the least and greatest over its bits."""
    arcs = [Arc(name, name, "capacitance", "capacitance", value, value) for name, value in capacitance.items()]
    return spans(arcs, lambda arc: bus_of(arc.pin), lambda arc: "capacitance")
