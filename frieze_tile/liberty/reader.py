"""A reader of Liberty text into groups, enough to take back the tables that the writer puts in."""

import re
from dataclasses import dataclass, field

import numpy as np

from frieze_tile.errors import InputError

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.DOTALL)
PUNCTUATION = set("(){};:,")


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


def located(text, where="Liberty text"):
    """Each token of a Liberty text with its line, without spaces, comments and continued line ends."""
    at = 0
    line = 1
    out = []
    while at < len(text):
        match = TOKEN.match(text, at)
        if match is None:
            raise InputError(f"{where}: line {line} cannot be read at {text[at:at + 20]!r}")
        token = match.group(0)
        if not (token.isspace() or token.startswith("/*") or token == "\\\n"):
            out.append((token, line))
        line += token.count("\n")
        at = match.end()
    return out


def tokens(text):
    return [token for token, _ in located(text)]


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, where="Liberty text"):
    """The library group of a Liberty text. A text that is cut short or garbled fails, naming the
    line of the first token that does not fit."""
    items = located(text, where)
    at = 0
    if not items:
        raise InputError(f"{where} is empty")

    def take(expected=None):
        nonlocal at
        if at >= len(items):
            raise InputError(f"{where}: the text ends inside a statement")
        token, line = items[at]
        if expected is not None and token != expected:
            raise InputError(f"{where}: line {line}: expected {expected!r}, found {token!r}")
        at += 1
        return token, line

    def peek():
        return items[at][0] if at < len(items) else None

    def value():
        token, line = take()
        if token in PUNCTUATION:
            raise InputError(f"{where}: line {line}: {token!r} where a value belongs")
        return unquote(token)

    def arguments():
        take("(")
        values = []
        while peek() != ")":
            if peek() == ",":
                take()
            else:
                values.append(value())
        take(")")
        return values

    def group(kind, names):
        found = Group(kind, names)
        take("{")
        while peek() != "}":
            name, line = take()
            if name in PUNCTUATION or peek() not in (":", "("):
                raise InputError(f"{where}: line {line}: {name!r} begins neither an attribute nor a group")
            if peek() == ":":
                take()
                found.attributes[name] = value()
                take(";")
                continue
            values = arguments()
            if peek() == "{":
                found.groups.append(group(name, values))
            else:
                take(";")
                found.attributes.setdefault(name, values)
        take("}")
        return found

    kind, line = take()
    if kind != "library":
        raise InputError(f"{where}: line {line}: the text must begin with a library group, found {kind!r}")
    top = group(kind, arguments())
    if at != len(items):
        raise InputError(f"{where}: line {items[at][1]}: text after the library group")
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
