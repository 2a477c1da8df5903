"""Leakage of a Liberty file against fresh operating points of the extracted cell.

It stands in for the leakage item of signoff's models group, whose operating point of many
copies of the extracted column does not finish. Every leakage_power of the Liberty is set up
as its when states it, at each stored pattern that the characterisation averages, and its power
is taken as the sum over every source of the power it delivers."""

import re
from pathlib import Path

import numpy as np

from frieze_tile import sim
from frieze_tile.errors import InputError
from frieze_tile.liberty import reader
from frieze_tile.liberty.characterise import LEAKAGE_PATTERNS, node, pattern, state_node
from frieze_tile.measure import MeasureError

# the bound of signoff's leakage item, which this check stands in for
FACTOR = 1.35
STATES = {"PRE_N": 1, "!PRE_N": 0}


def stated(path, cell_name):
    """({when: nW} of the leakage_power groups, cell_leakage_power in nW) of a cell's Liberty."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"Liberty file {path} is missing")
    top = reader.parse(path.read_text(errors="replace"), str(path))
    unit = top.attributes.get("leakage_power_unit")
    if unit != "1nW":
        raise InputError(f"{path}: leakage_power_unit is {unit!r}, expected \"1nW\"")
    cell = top.one("cell", cell_name)
    found = {}
    for group in cell.find("leakage_power"):
        when = group.attributes.get("when")
        values = reader.numbers([group.attributes.get("value", "")], f"{path}: leakage_power of {when}")
        if when not in STATES or len(values) != 1:
            raise InputError(f"{path}: a leakage_power with when {when!r} and {len(values)} values; expected one "
                             f"value and a when of {' or '.join(STATES)}")
        if when in found:
            raise InputError(f"{path}: two leakage_power groups for {when}")
        found[when] = values[0]
    if set(found) != set(STATES):
        raise InputError(f"{path}: leakage_power for {', '.join(sorted(found)) or 'no state'}, expected "
                         f"{' and '.join(STATES)}")
    total = reader.numbers([cell.attributes.get("cell_leakage_power", "")], f"{path}: cell_leakage_power")
    if len(total) != 1:
        raise InputError(f"{path}: cell_leakage_power is missing")
    return found, total[0]


def delivered(log, sources):
    """Power in nW that the sources deliver at an operating point, from the currents the deck prints.

    sources lists (name, node, level in volts); a current is positive into the source's + node."""
    power = 0.0
    for name, _, level in sources:
        hits = re.findall(rf"^\s*i\(v{re.escape(name)}\)\s*=\s*(\S+)", log, re.MULTILINE)
        if len(hits) != 1:
            raise MeasureError(f"the current of v{name} is printed {len(hits)} times, expected once")
        try:
            current = float(hits[0])
        except ValueError:
            raise MeasureError(f"the current of v{name} is {hits[0]!r}, not a number") from None
        power -= level * current
    power *= 1e9
    if not power > 0:
        raise MeasureError(f"the sources deliver {power:g} nW, not a positive power")
    return power


def fresh(job, when, stored_pattern):
    """Power of job's cell in nW at its operating point with PRE_N as when states and the pattern stored."""
    levels = job.levels(PRE_N=STATES[when] * job.supply)
    sources = [(node(port), node(port), level) for port, level in sorted(levels.items())]
    sources += [("vdd", "vdd", job.supply), ("vss", "vss", 0.0)]
    ports = " ".join(node(port) for port in job.ports())
    values = pattern(job, stored_pattern)
    nodeset = " ".join(f"v({state_node(kind, r, c)})={level:.6g}" for (r, c), value in sorted(values.items())
                       for kind, level in (("q", value * job.supply), ("qb", (1 - value) * job.supply)))
    name = f"op_{'pre_n' if STATES[when] else 'pre_n_low'}_{stored_pattern}"
    deck = sim.render("leakage_op.sp.j2", cell=job.cell, state=f"PRE_N at {levels['PRE_N']:g} V",
                      pattern=stored_pattern, corner=job.corner.name, header=job.header(), netlist=job.netlist,
                      ports=ports, sources=[(n, p, f"{v:.6g}") for n, p, v in sources], nodeset=nodeset)
    log = sim.run(deck, job.folder / name, job.kit, name)
    return delivered(log, sources)


def judge(found, total, powers, factor=FACTOR):
    """Lines of (text, within bounds) for each stated leakage against the mean of its fresh powers.

    powers maps each when to the fresh powers of its patterns. cell_leakage_power must be the
    greatest of the states, which it is compared against."""
    lines = []
    means = {}
    for when, value in found.items():
        if not powers.get(when):
            raise MeasureError(f"no fresh operating point of the state {when}")
        means[when] = float(np.mean(powers[when]))
        ratio = value / means[when]
        lines.append((f"leakage_power when {when}: Liberty {value:.4g} nW, ngspice {means[when]:.4g} nW "
                      f"(mean of {len(powers[when])} patterns, ratio {ratio:.3f})", 1 / factor <= ratio <= factor))
    worst = max(means, key=means.get)
    ratio = total / means[worst]
    lines.append((f"cell_leakage_power: Liberty {total:.4g} nW, ngspice {means[worst]:.4g} nW when {worst}, "
                  f"the leakier state (ratio {ratio:.3f})", 1 / factor <= ratio <= factor))
    return lines


def check(job, path):
    found, total = stated(path, job.cell)
    powers = {when: [fresh(job, when, name) for name in LEAKAGE_PATTERNS] for when in found}
    return judge(found, total, powers)
