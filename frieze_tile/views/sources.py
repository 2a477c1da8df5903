"""Readers of the files that the datasheet is made from. Every reader fails on a missing file, a
missing section or a line that it cannot parse."""

import ast
import csv
import hashlib
import json
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from frieze_tile.errors import InputError

# Every file of the datasheet, by role. Paths under "run" are read from the copy of the project
# that made the signoff run, the others from this one. Fields: {config}, {kit}, {cell}, {corner}.
SOURCES = {
    "report": ("run", "build/signoff/{config}/report.json"),
    "values": ("run", "build/signoff/{config}/spec/values.csv"),
    "hold": ("run", "build/signoff/{config}/spec/hold/{corner}"),
    "access": ("run", "build/signoff/{config}/spec/access/{corner}"),
    "pattern": ("run", "build/signoff/{config}/spec/pattern/{corner}/command.log"),
    "layout": ("run", "build/{kit}/gds/{cell}.gds"),
    "configuration": ("project", "signoff/{config}.toml"),
    "sizes": ("project", "designs/{kit}.toml"),
    "sizing": ("project", "doc/sizing.md"),
    "liberty": ("project", "views/{kit}/liberty/{cell}__{corner}.lib"),
    "pending": ("project", "signoff/pending"),
    "tests": ("project", "tests"),
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the text of a judged row: worst value, unit, bound, where, and the count of values
ROW_TEXT = re.compile(rf"^(?P<worst>{NUMBER})(?: (?P<unit>\S+))? \((?:(?P<bound>at least|at most) (?P<limit>{NUMBER})"
                      rf"|no limit)\) at (?P<where>.+?)(?:; (?P<count>\d+) values? from .*)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<status>[a-z ]+): (?P<text>.*)$")
MISMATCH_WHERE = re.compile(r"^(?P<corner>\w+), 3sigma of (?P<samples>\d+) samples$")
SAMPLE_WHERE = re.compile(r"^(?P<corner>\w+) sample (?P<seed>\d+)$")


class SourceError(InputError):
    """A source of the datasheet that is missing, garbled or lacks a section."""


@dataclass(frozen=True)
class Places:
    """Where the sources lie: the project, and the copy of it that made the signoff run."""
    project: Path
    run: Path

    def path(self, role, **fields):
        root, pattern = SOURCES[role]
        return (self.project if root == "project" else self.run) / pattern.format(**fields)


@dataclass(frozen=True)
class Row:
    """A row of the specification with its figures in the run."""
    name: str
    about: str
    unit: str
    bound: str | None
    limit: float | None
    stretch: bool
    samples: int | None
    status: str
    text: str
    reason: str | None
    worst: float | None
    where: str | None
    values: tuple
    statistic: str | None = None

    def margin(self, value):
        if self.bound is None:
            return None
        return value - self.limit if self.bound == "at least" else self.limit - value


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{what} {path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise SourceError(f"{what} {path} cannot be read: {err}") from None


def finite(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SourceError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SourceError(f"{what}: {text!r} is not a number")
    return value


# a run whose every failure is a pending row (OPEN) states its open items in the datasheet
VERDICTS = ("PASS", "OPEN")


def read_report(path, config):
    """report.json of a signoff run of the configuration, with the checks the datasheet states."""
    try:
        report = json.loads(read_text(path, "signoff report"))
    except json.JSONDecodeError as err:
        raise SourceError(f"signoff report {path} is not JSON: {err}") from None
    if not isinstance(report, dict):
        raise SourceError(f"signoff report {path} is not a mapping")
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise SourceError(f"signoff report {path} has no section {key}")
    if report["name"] != config:
        raise SourceError(f"signoff report {path} is of {report['name']!r}, not {config}")
    if report["verdict"] not in VERDICTS:
        raise SourceError(f"signoff report {path} has the verdict {report['verdict']}, and a datasheet is made only "
                          f"from a whole run that ended {' or '.join(VERDICTS)}")
    checks = report["checks"]
    for name in ("spec", "faults", "drc", "lvs", "pex"):
        check = checks.get(name) if isinstance(checks, dict) else None
        if not isinstance(check, dict) or not isinstance(check.get("items"), list) or "status" not in check:
            raise SourceError(f"signoff report {path} has no check {name} with its items")
        for item in check["items"]:
            if not isinstance(item, dict) or not {"name", "status", "text"} <= set(item):
                raise SourceError(f"signoff report {path}: an item of {name} lacks its name, status or text")
    return report


def read_values(path):
    """spec/values.csv as {row: [(where, value, unit)]} in the file's order."""
    text = read_text(path, "figures file")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise SourceError(f"figures file {path} does not start with the header {','.join(VALUES_HEADER)}")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise SourceError(f"figures file {path}: line {number} has {len(line)} fields")
        name, where, value, unit, _ = line
        rows.setdefault(name, []).append((where, finite(value, f"{path} line {number}"), unit))
    return rows


def read_specification(path, project):
    """The [[spec]] rows and the [[corner]] entries of a signoff configuration and the files that
    it includes, in order, and the cell of each [[bench]] by the bench's name."""
    rows, corners, benches = [], [], {}
    seen = set()

    def load(file):
        if file in seen:
            raise SourceError(f"configuration {file} includes itself")
        seen.add(file)
        try:
            data = tomllib.loads(read_text(file, "signoff configuration"))
        except tomllib.TOMLDecodeError as err:
            raise SourceError(f"signoff configuration {file} is not valid TOML: {err}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(project / name)
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise SourceError(f"signoff configuration {file}: a [[spec]] row lacks its name or figure")
            rows.append(spec)
        for corner in data.get("corner", []):
            if "name" not in corner or "vdd" not in corner:
                raise SourceError(f"signoff configuration {file}: a [[corner]] lacks its name or vdd")
            corners.append(corner)
        for bench in data.get("bench", []):
            if not isinstance(bench.get("name"), str) or not isinstance(bench.get("cell"), str):
                raise SourceError(f"signoff configuration {file}: a [[bench]] lacks its name or cell")
            benches[bench["name"]] = bench["cell"]

    load(Path(path))
    if not rows or not corners:
        raise SourceError(f"signoff configuration {path} holds no [[spec]] row or no [[corner]]")
    return rows, corners, benches


def bound_of(spec):
    if "min" in spec and "max" in spec:
        raise SourceError(f"specification row {spec['name']} has both a least and a greatest value")
    if "min" in spec:
        return "at least", float(spec["min"])
    if "max" in spec:
        return "at most", float(spec["max"])
    return None, None


def spec_rows(specification, report, values, corners=None):
    """Rows of the specification joined with their status, text and figures in the run. With
    corners given, a row that has figures must have one at each of its corners."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            notes[match.group("name")] = match
    rows = []
    for spec in specification:
        name = spec["name"]
        bound, limit = bound_of(spec)
        stretch = bool(spec.get("stretch", False))
        if stretch:
            if name not in notes:
                raise SourceError(f"signoff report: the spec check has no note on stretch row {name}")
            status, text, reason = notes[name].group("status"), notes[name].group("text"), None
        else:
            if name not in items:
                raise SourceError(f"signoff report: the spec check has no item {name}")
            item = items[name]
            status, text, reason = item["status"], item["text"], item.get("pending")
        found = tuple(values.get(name, ()))
        match = ROW_TEXT.match(text)
        worst = where = None
        if match:
            worst, where = finite(match.group("worst"), f"row {name}"), match.group("where")
            if (match.group("bound"), match.group("limit") and float(match.group("limit"))) != (bound, limit):
                raise SourceError(f"row {name}: the report judged it {match.group('bound') or 'without'} "
                                  f"{match.group('limit') or 'limit'}, the configuration gives "
                                  f"{bound or 'no'} {limit if limit is not None else 'limit'}")
            count = int(match.group("count")) if match.group("count") else 1
            if count != len(found):
                raise SourceError(f"row {name}: the report counts {count} values, the figures file holds {len(found)}")
        elif status in ("pass", "met", "measured") or found:
            raise SourceError(f"row {name}: the report's text {text!r} cannot be parsed")
        unit = spec.get("unit", "")
        units = {value_unit for _, _, value_unit in found}
        if units and units != {unit}:
            raise SourceError(f"row {name}: the figures file gives the unit {', '.join(sorted(units))}, the "
                              f"configuration {unit!r}")
        wheres = [where for where, _, _ in found]
        expected = spec.get("corners", corners)
        if found and "samples" not in spec and "figure" in spec and not spec["figure"].endswith("_um2") \
                and expected is not None and sorted(wheres) != sorted(expected):
            raise SourceError(f"row {name}: figures at {', '.join(wheres)}, expected one at each of "
                              f"{', '.join(expected)}")
        samples = statistic = None
        if "samples" in spec:
            statistic = spec.get("statistic")
            if statistic not in (None, "3sigma"):
                raise SourceError(f"row {name}: mismatch statistic {statistic!r} is neither 3sigma nor every sample")
            samples = int(spec["samples"])
        rows.append(Row(name=name, about=spec.get("about", ""), unit=unit, bound=bound, limit=limit,
                        stretch=stretch, samples=samples, status=status, text=text, reason=reason, worst=worst,
                        where=where, values=found, statistic=statistic))
    return rows


def mismatch(row):
    """Corner, samples, mean and sigma of a 3sigma mismatch row, whose two values signoff prints
    as the mean less and plus 3 sigma."""
    if row.statistic != "3sigma":
        raise SourceError(f"mismatch row {row.name}: no 3sigma statistic")
    if len(row.values) != 2:
        raise SourceError(f"mismatch row {row.name}: {len(row.values)} values, expected the mean less and plus "
                          f"3 sigma")
    (where, low, _), (other, high, _) = row.values
    match = MISMATCH_WHERE.match(where)
    if match is None or other != where:
        raise SourceError(f"mismatch row {row.name}: {where!r} does not name a corner and a sample count")
    if high < low:
        raise SourceError(f"mismatch row {row.name}: the mean plus 3 sigma lies below the mean less 3 sigma")
    samples = int(match.group("samples"))
    if samples != row.samples:
        raise SourceError(f"mismatch row {row.name}: {samples} samples in the run, {row.samples} in the configuration")
    return match.group("corner"), samples, (low + high) / 2, (high - low) / 6, low


def every_sample(row):
    """Corner, samples, mean, sample sigma, worst value and its seed of a mismatch row that every
    sample must hold, whose values signoff prints one for each sample. The worst is the least
    value of a row with a lower limit and the greatest of one with an upper limit."""
    if row.bound is None:
        raise SourceError(f"mismatch row {row.name}: a row that every sample must hold needs a limit")
    corners, seeds = set(), {}
    for where, value, _ in row.values:
        match = SAMPLE_WHERE.match(where)
        if match is None:
            raise SourceError(f"mismatch row {row.name}: {where!r} does not name a corner and a sample")
        corners.add(match.group("corner"))
        seeds[int(match.group("seed"))] = value
    if len(corners) != 1:
        raise SourceError(f"mismatch row {row.name}: samples at {len(corners)} corners, expected one")
    if sorted(seeds) != list(range(1, row.samples + 1)) or len(row.values) != row.samples:
        raise SourceError(f"mismatch row {row.name}: {len(row.values)} samples in the run, {row.samples} in the "
                          f"configuration")
    pick = min if row.bound == "at least" else max
    seed = pick(seeds, key=seeds.get)
    values = list(seeds.values())
    return corners.pop(), row.samples, statistics.mean(values), statistics.stdev(values), seeds[seed], seed


def read_pending(path):
    """Rows of the pending list as {key: reason}."""
    rows = {}
    for number, line in enumerate(read_text(path, "pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise SourceError(f"pending list {path}: line {number} is not a key and a reason")
        rows[parts[0]] = parts[1].strip()
    return rows


def listed_misses(folder):
    """Test cases marked as listed misses (strict xfail whose reason starts 'listed miss'), as
    (file, test, reason)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SourceError(f"test folder {folder} is missing")
    found = []
    for path in sorted(folder.rglob("test_*.py")):
        try:
            tree = ast.parse(path.read_text(), str(path))
        except (SyntaxError, UnicodeDecodeError) as err:
            raise SourceError(f"test file {path} cannot be parsed: {err}") from None
        for function in ast.walk(tree):
            if not isinstance(function, ast.FunctionDef):
                continue
            for node in ast.walk(function):
                if not (isinstance(node, ast.Call) and getattr(node.func, "attr", None) == "xfail"):
                    continue
                keywords = {k.arg: k.value for k in node.keywords}
                reason = keywords.get("reason")
                strict = keywords.get("strict")
                if (isinstance(reason, ast.Constant) and str(reason.value).startswith("listed miss")
                        and isinstance(strict, ast.Constant) and strict.value is True):
                    found.append((str(path.relative_to(folder.parent)), function.name, reason.value))
    return found


def markdown_tables(text):
    """Tables of a Markdown text as lists of rows of cells, the header first."""
    tables, current = [], None
    for line in text.splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if current is None:
                current = [cells]
            elif not all(set(cell) <= set("-: ") for cell in cells):
                current.append(cells)
        elif current is not None:
            tables.append(current)
            current = None
    if current is not None:
        tables.append(current)
    return tables


def table_with(tables, header, where):
    hits = [table for table in tables if table[0] == header]
    if len(hits) != 1:
        raise SourceError(f"{where}: {len(hits)} tables headed {' | '.join(header)}, expected one")
    return hits[0][1:]


@dataclass(frozen=True)
class Sizing:
    run: str
    rules: dict
    devices: dict
    worst: list


def read_sizing(path, kit_name):
    """The kit's section of the bitcell sizing report: its run, rules, devices and worst corners."""
    text = read_text(path, "sizing report")
    sections = re.split(r"^## ", text, flags=re.MULTILINE)
    hits = [section for section in sections if section.splitlines()[0].strip() == kit_name]
    if len(hits) != 1:
        raise SourceError(f"sizing report {path} has {len(hits)} sections named {kit_name}, expected one")
    where = f"sizing report {path}, section {kit_name}"
    tables = markdown_tables(hits[0])
    runs = table_with(tables, ["run", "command", "date", "jobs", "ngspice runs", "wall time"], where)
    if len(runs) != 1:
        raise SourceError(f"{where}: {len(runs)} runs, expected one")
    rules = {rule: finite(value, f"{where}, rule {rule}")
             for rule, value, _ in table_with(tables, ["rule", "value (ns)", "meaning"], where)}
    devices = {}
    for device, width, length, note in table_with(tables, ["device", "W (um)", "L (um)", "note"], where):
        devices[device] = (finite(width, f"{where}, {device} W"), finite(length, f"{where}, {device} L"), note)
    worst = table_with(tables, ["figure", "worst", "corner", "target", "netlist"], where)
    return Sizing(run=runs[0][0], rules=rules, devices=devices, worst=worst)


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def signed_layout(places, report, kit_name, cell):
    """The GDS of a cell, which must be the file that the run signed off."""
    path = places.path("layout", kit=kit_name, cell=cell)
    key = SOURCES["layout"][1].format(kit=kit_name, cell=cell)
    if not path.is_file():
        raise SourceError(f"layout {path} is missing")
    if report["inputs"].get(key) != sha256(path):
        raise SourceError(f"layout {path} is not the one that the signoff run read as {key}")
    return path


def bench_figures(path):
    """Figures printed as 'name = value' in a bench's command log."""
    found = {}
    for line in read_text(path, "bench log").splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = finite(match.group(2), f"{path}, {match.group(1)}")
    return found
