"""Figures of a generated datasheet read back and compared with the files they came from.

The sources are read here on their own, with json, csv and tomllib, so that a fault of the
generator's readers shows up as a difference."""

import csv
import json
import math
import re
import tomllib

from dataclasses import dataclass

import klayout.db as kdb

from frieze_tile.netlist import BITCELL
from frieze_tile.views.liberty_figures import read_cell
from frieze_tile.views.sources import SOURCES

TOLERANCE = 1e-4
LIBERTY_CELL = "sram8t_array_16x16"


@dataclass(frozen=True)
class Capacitance:
    name: str
    least: float

    @property
    def greatest(self):
        return self.least


def tables(text):
    """Every table of a Markdown text as (section heading, header, rows)."""
    found, heading, current = [], None, None
    for line in text.splitlines():
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if current is None:
                current = (heading, cells, [])
                found.append(current)
            elif not all(set(cell) <= set("-") for cell in cells):
                current[2].append(dict(zip(current[1], cells)))
        else:
            current = None
    return found


def same(printed, value, what):
    assert math.isclose(float(printed), value, rel_tol=TOLERANCE, abs_tol=1e-12), f"{what}: printed {printed}, source {value}"


def limit_of(spec):
    if "min" in spec:
        return "at least", float(spec["min"])
    if "max" in spec:
        return "at most", float(spec["max"])
    return None, None


def limit_text(spec):
    bound, limit = limit_of(spec)
    return "none" if bound is None else f"{bound} {limit:.5g}"


class Sources:
    def __init__(self, project, run, config, kit):
        self.project, self.run, self.config, self.kit = project, run, config, kit
        folder = run / "build" / "signoff" / config
        self.report = json.loads((folder / "report.json").read_text())
        self.values = {}
        with open(folder / "spec" / "values.csv", newline="") as handle:
            for line in csv.DictReader(handle):
                self.values.setdefault(line["row"], {}).setdefault(line["where"], []).append(float(line["value"]))
        self.spec = {}
        configuration = tomllib.loads((project / "signoff" / f"{config}.toml").read_text())
        included = tomllib.loads((project / configuration["include"]).read_text())
        for row in included.get("spec", []) + configuration.get("spec", []):
            self.spec[row["name"]] = row
        self.designs = tomllib.loads((project / "designs" / f"{kit}.toml").read_text())
        self.items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        self.supply = float(included["corner"][0]["vdd"])
        self.corners = [corner["name"] for corner in included["corner"]]
        self.models = {}
        section = (project / "doc" / "sizing.md").read_text().split(f"## {kit}\n")[1].split("\n## ")[0]
        self.sizing_section = section
        self.sizing_run = re.search(r"^\| (sizing-\S+) \|", section, re.MULTILINE).group(1)

    def liberty(self, corner):
        if corner not in self.models:
            path = self.project / SOURCES["liberty"][1].format(kit=self.kit, cell=LIBERTY_CELL, corner=corner)
            self.models[corner] = read_cell(path, LIBERTY_CELL, corner, self.supply)
        return self.models[corner]

    def value(self, row, where):
        found = self.values[row][where]
        assert len(found) == 1, f"{row} at {where}: {len(found)} values"
        return found[0]


def check(text, sources, run_name):
    """Every figure of every table of the datasheet against its source; returns the tables seen."""
    seen = set()
    for heading, header, rows in tables(text):
        key = tuple(header)
        seen.add(key)
        assert rows, f"table {header} under {heading} has no rows"
        assert key in CHECKS, f"no check for the table {header} under {heading}"
        if "run" in header and key not in SIZING_TABLES:
            assert {row["run"] for row in rows} == {run_name}, f"table {header} names another run"
        CHECKS[key](rows, sources)
    return seen


def check_rules(rows, sources):
    for row in rows:
        assert float(row["value (ns)"]) == sources.designs["timing"][row["rule"]]
        spec = sources.spec[row["row"]]
        same(row["worst"], sources.value(row["row"], row["corner"]), f"rule {row['rule']}")
        assert row["limit"] == limit_text(spec)
    assert [row["rule"] for row in rows] == list(sources.designs["timing"])


def check_sizing(rows, sources):
    for row in rows:
        line = f"| {row['figure']} | {row['worst']} | {row['corner']} | {row['target']} | {row['netlist']} |"
        assert line in sources.sizing_section, f"sizing figure {row['figure']} is not in the sizing report"
        assert row["run"] == sources.sizing_run


def check_summary(rows, sources):
    assert [row["row"] for row in rows] == list(sources.spec)
    for row in rows:
        spec = sources.spec[row["row"]]
        assert row["limit"] == limit_text(spec)
        assert row["unit"] == spec.get("unit", "")
        if row["worst"] == "none":
            assert row["row"] not in sources.values
            assert row["status"].startswith("not measured: ")
            continue
        same(row["worst"], sources.values[row["row"]][row["corner"]][0], f"worst of {row['row']}")
        if not spec.get("stretch"):
            item = sources.items[row["row"]]
            assert row["status"] == ("met" if item["status"] == "pass" else f"unmet: {item.get('pending', item['text'])}")


def check_corners(rows, sources):
    printed = {(row["row"], row["corner"]) for row in rows}
    expected = {(name, where) for name, found in sources.values.items() for where in found
                if "samples" not in sources.spec[name]}
    assert printed == expected, f"corners printed and in the figures file differ: {printed ^ expected}"
    for row in rows:
        value = sources.value(row["row"], row["corner"])
        spec = sources.spec[row["row"]]
        same(row["value"], value, f"{row['row']} at {row['corner']}")
        assert row["unit"] == spec.get("unit", "")
        assert row["limit"] == limit_text(spec)
        bound, limit = limit_of(spec)
        if bound is None:
            assert row["margin"] == "none"
        else:
            same(row["margin"], value - limit if bound == "at least" else limit - value, f"margin of {row['row']}")


def check_mismatch(rows, sources):
    names = [name for name, spec in sources.spec.items() if spec.get("statistic") == "3sigma"]
    assert [row["row"] for row in rows] == names
    for row in rows:
        spec = sources.spec[row["row"]]
        (where, found), = sources.values[row["row"]].items()
        low, high = found
        assert where == f"{row['corner']}, 3sigma of {row['samples']} samples"
        assert int(row["samples"]) == spec["samples"]
        same(row["mean"], (low + high) / 2, "mean")
        same(row["sigma"], (high - low) / 6, "sigma")
        same(row["mean less 3 sigma"], low, "mean less 3 sigma")
        same(row["margin"], low - spec["min"], "margin")
        assert row["limit"] == limit_text(spec)


def check_samples(rows, sources):
    names = [name for name, spec in sources.spec.items() if "samples" in spec and "statistic" not in spec]
    assert [row["row"] for row in rows] == names
    for row in rows:
        spec = sources.spec[row["row"]]
        found = sources.values[row["row"]]
        by_seed = {}
        for where, (value,) in found.items():
            corner, word, seed = where.split()
            assert (corner, word) == (row["corner"], "sample")
            by_seed[int(seed)] = value
        assert sorted(by_seed) == list(range(1, spec["samples"] + 1)) == list(range(1, int(row["samples"]) + 1))
        values = list(by_seed.values())
        mean = sum(values) / len(values)
        same(row["mean"], mean, "mean")
        same(row["sigma"], math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)), "sigma")
        bound, limit = limit_of(spec)
        worst = min(values) if bound == "at least" else max(values)
        same(row["worst sample"], worst, "worst sample")
        assert by_seed[int(row["seed"])] == worst
        same(row["margin"], worst - limit if bound == "at least" else limit - worst, "margin")
        assert row["limit"] == limit_text(spec)


def check_pattern(rows, sources):
    for row in rows:
        log = sources.run / "build" / "signoff" / sources.config / "spec" / "pattern" / row["corner"] / "command.log"
        found = dict(line.split(" = ") for line in log.read_text().splitlines())
        same(row["errors"], float(found[f"{row['read']}_errors"]), f"errors of {row['read']}")


def check_faults(rows, sources):
    items = sources.report["checks"]["faults"]["items"]
    assert [row["fault"] for row in rows] == [item["name"] for item in items]
    for row, item in zip(rows, items):
        assert row["status"] == ("caught" if item["status"] == "pass" else "not caught")
        if item["status"] == "pass":
            assert row["what caught it, or the reason"] == item["text"]


def check_checks(rows, sources):
    checks = sources.report["checks"]
    assert [row["check"] for row in rows] == list(checks)
    for row in rows:
        items = checks[row["check"]]["items"]
        assert row["status"] == checks[row["check"]]["status"]
        assert int(row["items"]) == len(items)
        assert int(row["items passed"]) == sum(1 for item in items if item["status"] == "pass")


def check_sizes(rows, sources):
    figures = sources.report["figures"]
    for row in rows:
        cell = row["cell"]
        layout = kdb.Layout()
        layout.read(str(sources.run / "build" / sources.kit / "gds" / f"{cell}.gds"))
        box = layout.cell(cell).dbbox()
        same(row["width (um)"], box.width(), f"width of {cell}")
        same(row["height (um)"], box.height(), f"height of {cell}")
        same(row["area (um2)"], figures[f"{cell}.area_um2"], f"area of {cell}")
        bits = int(row["rows"]) * int(row["columns"])
        efficiency = 100 * bits * figures["sram8t_cell.area_um2"] / figures[f"{cell}.area_um2"]
        assert math.isclose(float(row["efficiency (%)"]), efficiency, rel_tol=1e-3)


def check_devices(rows, sources):
    roles = {device: role for device, _, role, _, _, _ in BITCELL}
    roles["PRE"] = "pre"
    assert [row["device"] for row in rows] == [device for device, *_ in BITCELL] + ["PRE"]
    for row in rows:
        size = sources.designs[roles[row["device"]]]
        same(row["W (um)"], size["w_um"], f"W of {row['device']}")
        same(row["L (um)"], size["l_um"], f"L of {row['device']}")
        assert int(row["fingers"]) == size.get("fingers", 1)
        assert row["run"] == sources.sizing_run


def check_open(rows, sources):
    printed = {row["item"] for row in rows}
    for name, check in sources.report["checks"].items():
        for item in check["items"]:
            if item["status"] == "fail":
                assert f"{sources.config}:{name}:{item['name']}" in printed


def check_misses(rows, sources):
    for row in rows:
        assert row["reason"].startswith("listed miss")


def check_ports(rows, sources):
    assert {"WWL", "RWL", "RBL"} <= {row["port"] for row in rows} or any("WWL[" in row["port"] for row in rows)


def covers(label, name):
    """Whether a pin label of the datasheet, such as RWL[*] or WBL[0], WBLB[0], names a pin."""
    for part in label.split(", "):
        if part == name or (part.endswith("[*]") and re.fullmatch(re.escape(part[:-3]) + r"\[\d+\]", name)):
            return True
    return False


def grouped(rows, sources, figures_of, picks, unit):
    """Least and greatest of every row recomputed from the reader's figures of the row's file, and
    every figure of every file in exactly one row."""
    assert {row["corner"] for row in rows} == set(sources.corners), "a corner has no Liberty figures"
    claimed = {}
    for row in rows:
        assert row["file"] == f"{LIBERTY_CELL}__{row['corner']}.lib", f"{row['file']} is not the file of {row['corner']}"
        found = figures_of(sources.liberty(row["corner"]))
        hits = [index for index, item in enumerate(found) if picks(row, item)]
        assert len(hits) == int(row["count"]), f"{row} covers {len(hits)} tables"
        same(row[f"least ({unit})"], min(found[index].least for index in hits), f"least of {row}")
        same(row[f"greatest ({unit})"], max(found[index].greatest for index in hits), f"greatest of {row}")
        for index in hits:
            assert (row["corner"], index) not in claimed, f"{row} and {claimed[(row['corner'], index)]} overlap"
            claimed[(row["corner"], index)] = row
    for corner in sources.corners:
        count = len(figures_of(sources.liberty(corner)))
        assert sum(1 for key in claimed if key[0] == corner) == count, f"a table of {corner} is in no row"


def check_delays(rows, sources):
    grouped(rows, sources, lambda model: model.delays,
            lambda row, arc: covers(row["pin"], arc.pin) and covers(row["related pin"], arc.related)
            and arc.table == row["table"], "ns")


def check_constraints(rows, sources):
    grouped(rows, sources, lambda model: model.constraints,
            lambda row, arc: covers(row["pin"], arc.pin) and covers(row["related pin"], arc.related)
            and arc.timing_type == row["type"], "ns")


def check_pulse_widths(rows, sources):
    grouped(rows, sources, lambda model: model.pulse_widths,
            lambda row, arc: covers(row["pin"], arc.pin) and arc.timing_type == row["type"], "ns")


def check_capacitance(rows, sources):
    grouped(rows, sources, lambda model: [Capacitance(pin, value) for pin, value in model.capacitance.items()],
            lambda row, pin: covers(row["pin"], pin.name), "fF")


def check_leakage(rows, sources):
    for row in rows:
        same(row["leakage (nW)"], sources.liberty(row["corner"]).leakage_nw, "leakage")


CHECKS = {
    ("port", "direction", "function"): check_ports,
    ("port", "width", "direction", "function"): check_ports,
    ("rule", "value (ns)", "meaning", "row", "worst", "unit", "corner", "limit", "run"): check_rules,
    ("figure", "worst", "corner", "target", "netlist", "run"): check_sizing,
    ("row", "meaning", "limit", "worst", "unit", "corner", "status", "run"): check_summary,
    ("row", "corner", "value", "unit", "limit", "margin", "run"): check_corners,
    ("row", "corner", "samples", "mean", "sigma", "mean less 3 sigma", "unit", "limit", "margin", "status",
     "run"): check_mismatch,
    ("row", "corner", "samples", "mean", "sigma", "worst sample", "seed", "unit", "limit", "margin", "status",
     "run"): check_samples,
    ("corner", "read", "errors", "run"): check_pattern,
    ("fault", "status", "what caught it, or the reason", "run"): check_faults,
    ("check", "status", "items passed", "items", "run"): check_checks,
    ("cell", "rows", "columns", "width (um)", "height (um)", "area (um2)", "efficiency (%)", "run"): check_sizes,
    ("device", "model", "drain", "gate", "source", "W (um)", "L (um)", "fingers", "run"): check_devices,
    ("item", "reason", "source"): check_open,
    ("test", "reason"): check_misses,
    ("corner", "pin", "related pin", "table", "count", "least (ns)", "greatest (ns)", "file"): check_delays,
    ("corner", "pin", "related pin", "type", "count", "least (ns)", "greatest (ns)", "file"): check_constraints,
    ("corner", "pin", "type", "count", "least (ns)", "greatest (ns)", "file"): check_pulse_widths,
    ("corner", "pin", "count", "least (fF)", "greatest (fF)", "file"): check_capacitance,
    ("corner", "leakage (nW)", "file"): check_leakage,
}
SIZING_TABLES = {("figure", "worst", "corner", "target", "netlist", "run"),
                 ("device", "model", "drain", "gate", "source", "W (um)", "L (um)", "fingers", "run")}
