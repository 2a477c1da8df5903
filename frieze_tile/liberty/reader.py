"""A reader of Liberty text into groups, enough to take back the tables that the writer puts in."""

import re
from dataclasses import dataclass, field

import numpy as np

from frieze_tile.errors import InputError

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.DOTALL)


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or name in g.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise InputError(f"{self.kind} {' '.join(self.names)}: {len(found)} groups {kind} "
                             f"{name or ''}, expected one".rstrip())
        return found[0]


def tokens(text):
    at = 0
    out = []
    while at < len(text):
        match = TOKEN.match(text, at)
        if match is None:
            raise InputError(f"Liberty text cannot be read at character {at}: {text[at:at + 20]!r}")
        token = match.group(0)
        at = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        out.append(token)
    return out


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty text; a text that is cut short or garbled fails."""
    items = tokens(text)
    at = 0

    def expect(value):
        nonlocal at
        if at >= len(items) or items[at] != value:
            got = items[at] if at < len(items) else "the end"
            raise InputError(f"Liberty text: expected {value!r}, found {got!r}")
        at += 1

    def arguments():
        nonlocal at
        expect("(")
        values = []
        while at < len(items) and items[at] != ")":
            if items[at] != ",":
                values.append(unquote(items[at]))
            at += 1
        expect(")")
        return values

    def group(kind, names):
        nonlocal at
        found = Group(kind, names)
        expect("{")
        while at < len(items) and items[at] != "}":
            name = items[at]
            at += 1
            if at < len(items) and items[at] == ":":
                at += 1
                if at >= len(items):
                    break
                found.attributes[name] = unquote(items[at])
                at += 1
                expect(";")
            elif at < len(items) and items[at] == "(":
                values = arguments()
                if at < len(items) and items[at] == "{":
                    found.groups.append(group(name, values))
                else:
                    found.attributes.setdefault(name, values)
                    if at < len(items) and items[at] == ";":
                        at += 1
            else:
                raise InputError(f"Liberty text: {name!r} is neither an attribute nor a group")
        expect("}")
        return found

    if not items:
        raise InputError("Liberty text is empty")
    kind = items[at]
    at += 1
    top = group(kind, arguments())
    if at != len(items):
        raise InputError(f"Liberty text: {len(items) - at} tokens after the library's end")
    return top


def numbers(values, what):
    try:
        return [float(v) for text in values for v in text.split(",") if v.strip()]
    except ValueError:
        raise InputError(f"{what}: a value is not a number") from None


def table(group):
    """(index_1, index_2, values) of a table group."""
    what = f"table {group.kind}"
    slews = numbers(group.attributes.get("index_1", []), what)
    loads = numbers(group.attributes.get("index_2", []), what)
    values = numbers(group.attributes.get("values", []), what)
    if not slews or not loads or len(values) != len(slews) * len(loads):
        raise InputError(f"{what}: {len(values)} values for {len(slews)} by {len(loads)} indices")
    return slews, loads, np.array(values).reshape(len(slews), len(loads))


def arcs(cell):
    """{(related pin, output pin): {table kind: (index_1, index_2, values)}} of a cell's output pins."""
    found = {}
    pins = [pin for bus in cell.find("bus") for pin in bus.find("pin")] + cell.find("pin")
    for pin in pins:
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise InputError(f"pin {pin.names[0]}: a timing group has no related_pin")
            tables = {g.kind: table(g) for g in timing.groups
                      if g.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            if tables:
                found[(related, pin.names[0])] = tables
    return found


def constraints(cell):
    """{(pin, related pin, timing type, 'rise' or 'fall'): ns} of the scalar constraints of a cell."""
    found = {}
    pins = [pin for bus in cell.find("bus") for pin in bus.find("pin")] + cell.find("pin")
    for pin in pins:
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "")
            if not kind.startswith(("setup", "hold")):
                continue
            for group in timing.groups:
                if group.kind not in ("rise_constraint", "fall_constraint"):
                    continue
                values = numbers(group.attributes.get("values", []), f"{pin.names[0]} {kind}")
                if len(values) != 1:
                    raise InputError(f"{pin.names[0]} {kind}: {len(values)} values, expected one scalar")
                found[(pin.names[0], timing.attributes.get("related_pin"), kind, group.kind.split("_")[0])] = values[0]
    return found
