"""Sizing of the foot driver of a VCG row on the read of a whole row of zeros, the RGND wire's
resistance counted, at every corner of the VCG specification."""

import argparse
import csv
import json
import math
import re
import shlex
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from frieze_tile import sim
from frieze_tile.array import LIVE, TAP, plan
from frieze_tile.benches.dynamic import READ_LEVEL
from frieze_tile.build import vcg_family
from frieze_tile.errors import InputError
from frieze_tile.extracted import ROOT, extract, sizes_text
from frieze_tile.kits import KITS, load_kit
from frieze_tile.layout import write_atomic
from frieze_tile.measure import MeasureError, entry_time, first_crossing, worst
from frieze_tile.sizes import Size, Sizes, default_sizes_file, load_sizes
from frieze_tile.timing import load_timing
from frieze_tile.tracks import sheet_ohms, track_width_nm

CONFIGS = {"sky130A": "sram8t_vcg_sky130", "ihp-sg13g2": "sram8t_vcg_sg13g2"}
REPORT = ROOT / "doc" / "foot_sizing.md"
COLUMNS = (16, 32)

# The worst cell of a row of zeros may take at most 1 / SHARE of the read time of a lone cell on an
# ideal foot.
SHARE = 0.9
# RGND counts as restored once its far end stays within this many mV of the supply
RESTORED_MV = 5
# widest fingers that the bands of the VCG row hold, as the build reports them
FINGER_NM = {"sky130A": {"fn": 2600, "fp": 2600}, "ihp-sg13g2": {"fn": 900, "fp": 880}}
# the foot cell may be this many VCG cells wide
WIDEST_CELLS = 4
# RBL of a 16-row column on the extracted sram8t_col16, the largest over the corners of runs
# sizing-sky130A-mismatch-2 and sizing-ihp-sg13g2-mismatch of the bitcell sizing report
RBL_FF = {"sky130A": 49.7, "ihp-sg13g2": 13.7}
# the low-threshold nfet of a kit, where it has one
LVT_NFET = {"sky130A": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")}
OPTIONS = {
    "end": "one foot of the standard nfet at the row's end",
    "end_lvt": "one foot at the row's end, FN of the kit's low-threshold nfet",
    "taps": "a foot at every tap strip of the row",
}
# FP of the kit's low-threshold pfet at its least length, tried where the standard FP cannot
# restore RGND in time
FP_LVT = "+fp_lvt"
OPTIONS.update({f"{name}{FP_LVT}": f"{text}, FP of the kit's low-threshold pfet" for name, text in list(OPTIONS.items())})
# RGND forced to this voltage for the foot's on-resistance
RON_V = 0.02
# the hand calculation of the RGND rise must agree with the simulation within this share
HAND_TOLERANCE = 0.25
# RWL rises (read) or falls (restore) after this time, and the windows that follow it
EDGE_AT_NS = 0.5
READ_WINDOW_NS = {"sky130A": 20.0, "ihp-sg13g2": 10.0}
RESTORE_WINDOWS = 2
POINTS = 2000
DECKS = ("dc", "read", "restore", "ron")
FIELDS = ("kit", "option", "columns", "fn", "fp", "corner", "deck", "figures")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Foot:
    option: str
    fn: int
    fp: int

    @property
    def label(self):
        return f"{self.option} FN {self.fn} FP {self.fp}"

    @property
    def layout(self):
        """The option whose layout and wire this foot shares."""
        return self.option.removesuffix(FP_LVT)


@dataclass(frozen=True)
class Row:
    columns: int
    feet: tuple
    wire: tuple
    foot_nm: int
    cell_nm: int
    length_nm: int


# inputs of the kit

def corners_of(kit):
    path = ROOT / "signoff" / f"{CONFIGS[kit.name]}.limits.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise InputError(f"limits file {path} cannot be read: {err}") from None
    corners = tuple(Corner(c["name"], c["process"], c["temp"], c["vdd"]) for c in data.get("corner", ()))
    if not corners:
        raise InputError(f"{path} lists no corners")
    return corners


def rgnd_width_nm(kit, gds):
    """Width of the RGND track of a built sram8t_vcg_cell and the cell's width, from its pin shape."""
    return track_width_nm(kit, gds, "RGND")


def with_foot(base, fn, fp):
    devices = dict(base.devices)
    devices["fn"] = Size(devices["fn"].w, devices["fn"].l, fn)
    devices["fp"] = Size(devices["fp"].w, devices["fp"].l, fp)
    return Sizes(base.path, devices)


def widest_fingers(kit, base):
    """Sizes file with the widest fingers that the bands hold, at the designed lengths."""
    devices = dict(base.devices)
    for role in ("fn", "fp"):
        devices[role] = Size(FINGER_NM[kit.name][role], devices[role].l, devices[role].fingers)
    return Sizes(base.path, devices)


def row_of(kit, sizes, columns, option, sheet, width_nm):
    """The RGND wire of a row of columns VCG cells laid out as the array plans them, with its feet.

    Node rgnd<k> is the centre of live column k. The row's tap strips stand where the release-1
    array puts them, and RGND keeps its drawn width over the tap strips and the dummy column.
    The end foot abuts the outer side of the first tap strip and is joined at its own centre,
    which is farther than the mean of its drains. A foot at a tap strip is joined at the
    strip's centre, and its own width is not added to the row."""
    lib, fp, cells, _ = vcg_family(kit, sizes)
    cell, tap, foot = cells["sram8t_vcg_cell"], cells["sram8t_vcg_tap"], cells["sram8t_foot"]
    layout = plan(lib, fp, cell, tap, 1, columns, f"row_{columns}")
    points = [(x + cell.width / 2, f"rgnd{index}") for kind, x, index in layout.columns if kind == LIVE]
    if option == "taps":
        feet = [(x + tap.width / 2, f"rgnd_f{j}") for j, (x, _) in
                enumerate((x, kind) for kind, x, _ in layout.columns if kind == TAP)]
    else:
        feet = [(-foot.width / 2, "rgnd_f0")]
    nodes = sorted(points + feet)
    wire = tuple((a, b, sheet * (xb - xa) / width_nm) for (xa, a), (xb, b) in zip(nodes, nodes[1:]))
    return Row(columns=columns, feet=tuple(name for _, name in feet), wire=wire, foot_nm=foot.width,
               cell_nm=cell.width, length_nm=layout.width)


# results kept as each job ends

class Results:
    """Figures of every finished deck in a CSV file, one row each, appended as each deck ends,
    so that a run cut short resumes where it stopped."""

    def __init__(self, path):
        self.path = Path(path)
        self.rows = {}
        if self.path.is_file():
            self.rows = parse_results(self.path.read_text(), self.path)

    def get(self, key):
        return self.rows.get(key)

    def put(self, key, figures):
        new = not self.path.is_file()
        self.path.parent.mkdir(parents=True, exist_ok=True)
        with self.path.open("a", newline="") as handle:
            out = csv.writer(handle)
            if new:
                out.writerow(FIELDS)
            out.writerow([*key, json.dumps(figures)])
        self.rows[key] = figures


def parse_results(text, where="results"):
    """Rows of a results file by key; a row that is not whole fails."""
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != FIELDS:
        raise InputError(f"{where}: the first line must name the fields {', '.join(FIELDS)}")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(FIELDS):
            raise InputError(f"{where}, line {number}: {len(line)} fields, expected {len(FIELDS)}")
        kit, option, columns, fn, fp, corner, deck, figures = line
        try:
            key = (kit, option, int(columns), int(fn), int(fp), corner, deck)
            values = json.loads(figures)
        except ValueError as err:
            raise InputError(f"{where}, line {number}: {err}") from None
        if option not in OPTIONS or deck not in DECKS:
            raise InputError(f"{where}, line {number}: unknown option {option!r} or deck {deck!r}")
        if not isinstance(values, dict) or not values or not all(
                isinstance(v, (int, float)) and not isinstance(v, bool) and not math.isnan(v) for v in values.values()):
            raise InputError(f"{where}, line {number}: the figures are not a table of numbers")
        rows[key] = values
    return rows


# decks

def figures(text, names):
    """Numbers printed by a deck, every one once and finite."""
    found = sim.values(text, names)
    for name, value in found.items():
        if not math.isfinite(value):
            raise sim.SimulationError(f"{name} = {value}: not a finite number")
    return found


def crossing(t, v, level):
    """First time v crosses level, or None."""
    return first_crossing(t, v, np.full_like(v, level))


def dc_figures(log, columns, supply):
    names = [f"i{k}" for k in range(columns)] + [f"v{k}" for k in range(columns)] + ["ilone", "ifeet", "vq", "vqb"]
    found = figures(log, names)
    if found["vqb"] < 0.9 * supply or found["vq"] > 0.1 * supply:
        raise MeasureError(f"the far cell lost its 0 (Q = {found['vq']:.3f} V, QB = {found['vqb']:.3f} V)")
    currents = {k: found[f"i{k}"] for k in range(columns)}
    if not found["ilone"] > 0 or not all(i > 0 for i in currents.values()):
        raise MeasureError("a read current is not positive")
    cell, least = worst(currents, "min")
    node, rise = worst({k: found[f"v{k}"] for k in range(columns)}, "max")
    return {"rise_mv": 1000 * rise, "rise_cell": node, "foot_mv": 1000 * found["v0"] if columns else 0.0,
            "worst_ua": 1e6 * least, "worst_cell": cell, "lone_ua": 1e6 * found["ilone"],
            "current_ratio": least / found["ilone"], "row_ua": 1e6 * found["ifeet"],
            **{f"i{k}_ua": 1e6 * currents[k] for k in range(columns)},
            **{f"v{k}_mv": 1000 * found[f"v{k}"] for k in range(columns)}}


def read_figures(t, trace, columns, supply):
    """Read times from RWL at half the supply to each RBL below the read level, in ns.

    The ratio is taken against the lone cell on an ideal foot, and the lone cell on VSS gives
    what the swing of RGND itself costs the read."""
    rwl_at = crossing(t, trace["rwl"], supply / 2)
    if rwl_at is None:
        raise MeasureError("RWL never rose")

    def time_of(v):
        at = crossing(t, v, READ_LEVEL)
        return math.inf if at is None else 1e9 * (at - rwl_at)
    times = {k: time_of(trace[f"rbl{k}"]) for k in range(columns)}
    lone, ideal = time_of(trace["lone"]), time_of(trace["ideal"])
    if math.isinf(lone) or math.isinf(ideal):
        raise MeasureError("a lone cell did not read within the window")
    cell, slowest = max(times.items(), key=lambda item: item[1])
    after = t >= rwl_at
    return {"lone_ns": lone, "ideal_ns": ideal, "worst_ns": slowest, "worst_read_cell": cell,
            "read_ratio": read_ratio(ideal, slowest), "swing_ratio": read_ratio(lone, ideal),
            "qb_ideal_mv": 1000 * float(np.min(trace["qb_ideal"][after])),
            "qb_far_mv": 1000 * float(np.min(trace["qb_far"][after]))}


def restore_figures(t, trace, columns, supply):
    """Time from RWL falling through half the supply until every RGND node stays restored, in ns."""
    fall = crossing(t, trace["rwl"], supply / 2)
    if fall is None:
        raise MeasureError("RWL never fell")
    low = max(float(np.interp(fall, t, trace[f"rgnd{k}"])) for k in range(columns))
    if low > supply / 2:
        raise MeasureError(f"RGND was at {low:.3f} V when RWL fell, so the read did not pull it down")
    level = supply - RESTORED_MV / 1000
    entries = [entry_time(t, trace[f"rgnd{k}"], level, True) for k in range(columns)]
    if any(e is None for e in entries):
        return {"restore_ns": math.inf}
    return {"restore_ns": 1e9 * (max(entries) - fall)}


def read_ratio(lone_ns, worst_ns):
    """The lone cell's read time over the worst cell's; 0 where the worst cell does not read."""
    if not (lone_ns > 0 and worst_ns > 0) or math.isinf(lone_ns):
        raise MeasureError(f"read times {lone_ns!r} and {worst_ns!r} ns are not positive numbers")
    return 0.0 if math.isinf(worst_ns) else lone_ns / worst_ns


def meets(ratio, share=SHARE):
    return ratio >= share


def restored(restore_ns, rule_ns):
    return restore_ns <= rule_ns


def hand_rise_mv(ron_ohm, wire, currents_ua, feet):
    """RGND's far rise as the foot's on-resistance times the row's current plus the wire's share,
    for one foot at the row's end: each segment carries the current of every cell beyond it."""
    if len(feet) != 1:
        raise MeasureError("the hand calculation takes one foot at the row's end")
    total = sum(currents_ua)
    rise = ron_ohm * total
    for k, (_, _, ohms) in enumerate(wire):
        rise += ohms * sum(currents_ua[k:])
    return rise / 1000


# one study of a kit

class Study:
    def __init__(self, kit, folder, log, command, run):
        self.kit, self.folder, self.log, self.command, self.run = kit, Path(folder).resolve(), log, command, run
        self.corners = corners_of(kit)
        self.timing = load_timing(default_sizes_file(kit.name))
        self.base = widest_fingers(kit, load_sizes(default_sizes_file(kit.name), kit))
        self.sheet = sheet_ohms(kit)
        self.store = Results(self.folder / "results.csv")
        self.parts_cache = {}
        self.rows_cache = {}
        probe = self.parts(Foot("end", self.base["fn"].fingers, self.base["fp"].fingers))
        self.width_nm, self.cell_nm = rgnd_width_nm(kit, probe["gds"])
        self.ohms_per_pitch = self.sheet * self.cell_nm / self.width_nm

    # layout, extraction and the row's wire

    def sizes(self, foot):
        return with_foot(self.base, foot.fn, foot.fp)

    def foot_width(self, foot):
        try:
            _, _, cells, _ = vcg_family(self.kit, self.sizes(foot))
        except (InputError, ValueError):
            return None
        return cells["sram8t_foot"].width

    def parts(self, foot):
        key = (foot.fn, foot.fp)
        if key not in self.parts_cache:
            folder = self.folder / "parts" / f"fn{foot.fn}_fp{foot.fp}"
            self.parts_cache[key] = extract_parts(self.kit, self.sizes(foot), self.timing, folder)
        paths = dict(self.parts_cache[key])
        # the foot is drawn with the designed devices and each option's devices are swapped into
        # its extracted netlist; FP of the standard pfet takes FN's length, as the row's first
        # foot cell drew it
        unit = self.kit.spice.get("unit", "")
        drawn_n, drawn_p = self.kit.mos["foot_n"].model, self.kit.mos["foot_p"].model
        wanted_n = LVT_NFET[self.kit.name][1] if foot.layout == "end_lvt" else self.kit.mos["nfet"].model
        if foot.option.endswith(FP_LVT):
            wanted_p, length = self.kit.mos["pre"].model, self.kit.mos["pre"].min_l_nm
        else:
            wanted_p, length = self.kit.mos["pfet"].model, self.base["fn"].l
        if wanted_n != drawn_n:
            paths["foot"] = swapped(paths["foot"], f"{paths['foot'].stem}_n.spice", rf" {drawn_n} ", f" {wanted_n} ")
        if (wanted_p, length) != (drawn_p, self.base["fp"].l):
            paths["foot"] = swapped(paths["foot"], f"{paths['foot'].stem}_p.spice", rf" {drawn_p} (.*) l=[0-9.]+{unit}",
                                    rf" {wanted_p} \1 l={length / 1000:g}{unit}")
        return paths

    def row(self, foot, columns):
        key = (foot.layout, foot.fn, foot.fp, columns)
        if key not in self.rows_cache:
            self.rows_cache[key] = row_of(self.kit, self.sizes(foot), columns, foot.layout, self.sheet, self.width_nm)
        return self.rows_cache[key]

    # decks of one corner

    def figures(self, foot, columns, corner, deck):
        key = (self.kit.name, foot.option, columns, foot.fn, foot.fp, corner.name, deck)
        found = self.store.get(key)
        if found is None:
            started = time.monotonic()
            found = self.simulate(foot, columns, corner, deck)
            self.store.put(key, found)
            self.log(f"{self.kit.name}: {foot.label}, {columns} columns, {corner.name}, {deck} in "
                     f"{time.monotonic() - started:.0f} s")
        return found

    def simulate(self, foot, columns, corner, deck):
        kit, supply = self.kit, corner.vdd
        folder = self.folder / "decks" / f"{foot.option}_fn{foot.fn}_fp{foot.fp}_c{columns}" / corner.name / deck
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(sim.model_header(kit, corner.process, corner.temp))
        parts = self.parts(foot)
        if deck == "ron":
            text = sim.render("foot_ron.sp.j2", header=header, foot=parts["foot"], supply=f"{supply:.6g}",
                              corner=corner.name, vrgnd=f"{RON_V:g}")
            found = figures(sim.run(text, folder, kit, deck), ["ifoot"])
            if not found["ifoot"] > 0:
                raise MeasureError(f"{folder}: the foot sinks no current at RGND = {RON_V:g} V")
            return {"ron_ohm": RON_V / found["ifoot"]}
        row = self.row(foot, columns)
        edge = self.timing.edge_ns
        values = dict(header=header, cell=parts["cell"], foot=parts["foot"], supply=f"{supply:.6g}",
                      corner=corner.name, columns=columns, feet=row.feet,
                      wire=[(a, b, f"{ohms:.6g}") for a, b, ohms in row.wire], mode=deck)
        if deck == "dc":
            return dc_figures(sim.run(sim.render("foot_row.sp.j2", rwl="{supply}", **values), folder, kit, deck),
                              columns, supply)
        if deck == "read":
            stop = EDGE_AT_NS + edge + READ_WINDOW_NS[kit.name]
            rwl = f"pwl(0 0 {EDGE_AT_NS:g}n 0 {EDGE_AT_NS + edge:g}n {supply:.6g})"
            extra = dict(rbl_cap=f"{RBL_FF[kit.name]:g}f")
            extra["ideal"] = f"pwl(0 {supply:.6g} {EDGE_AT_NS:g}n {supply:.6g} {EDGE_AT_NS + edge:g}n 0)"
            names = (["rwl", "lone", "ideal", "qb_ideal", "qb_far"] + [f"rbl{k}" for k in range(columns)]
                     + [f"rgnd{k}" for k in range(columns)])
        else:
            stop = EDGE_AT_NS + edge + RESTORE_WINDOWS * self.timing.precharge_min_ns
            rwl = f"pwl(0 {supply:.6g} {EDGE_AT_NS:g}n {supply:.6g} {EDGE_AT_NS + edge:g}n 0)"
            extra = {}
            names = ["rwl"] + [f"rgnd{k}" for k in range(columns)]
        text = sim.render("foot_row.sp.j2", rwl=rwl, tstep=f"{stop / POINTS:g}n", stop=f"{stop:g}n",
                          tmax=f"{stop / POINTS:g}n", **values, **extra)
        sim.run(text, folder, kit, deck)
        t, trace = sim.table(folder / f"{deck}.txt", names)
        if deck == "read":
            return read_figures(t, trace, columns, supply)
        return restore_figures(t, trace, columns, supply)

    def at(self, foot, columns, corner, decks):
        found = {}
        for deck in decks:
            found.update(self.figures(foot, columns, corner, deck))
        return found

    # searches

    def ladder(self, option):
        """FN finger counts of feet no wider than WIDEST_CELLS cells, in steps of two."""
        counts = []
        fn = 2
        while True:
            width = self.foot_width(Foot(option, fn, min(self.base["fp"].fingers, fn)))
            if width is None or width > WIDEST_CELLS * self.cell_nm:
                break
            counts.append(fn)
            fn += 2
        if not counts:
            raise InputError(f"{self.kit.name}: no foot of two fingers fits {WIDEST_CELLS} cells")
        return counts

    def smallest(self, feet, passes, figure, sense):
        """The first of the ascending feet that passes at every corner, by bisection at the
        worst corner and a check at all; None where the last fails at any corner."""
        top = feet[-1]
        table = {}
        for corner in self.corners:
            table[corner.name] = figure(top, corner)
            if not passes(table[corner.name]):
                return None
        by_name = {c.name: c for c in self.corners}
        corner, _ = worst(table, sense)
        low, high = -1, len(feet) - 1
        while True:
            while high - low > 1:
                middle = (low + high) // 2
                if passes(figure(feet[middle], by_name[corner])):
                    high = middle
                else:
                    low = middle
            table = {c.name: figure(feet[high], c) for c in self.corners}
            failing = {name: v for name, v in table.items() if not passes(v)}
            if not failing:
                return feet[high]
            corner, _ = worst(failing, sense)
            low, high = high, len(feet) - 1

    def size_fn(self, option, columns, fp):
        feet = [Foot(option, fn, min(fp, fn)) for fn in self.ladder(option)]
        self.log(f"{self.kit.name}: {OPTIONS[option]}, {columns} columns, FN of {feet[0].fn} to {feet[-1].fn} fingers")

        def ratio(foot, corner):
            return self.at(foot, columns, corner, ("dc", "read"))["read_ratio"]
        return self.smallest(feet, meets, ratio, "min"), feet[-1]

    def size_fp(self, foot, columns):
        feet = [Foot(foot.option, foot.fn, fp) for fp in range(1, foot.fn + 1)]
        feet = [f for f in feet if self.foot_width(f) is not None]
        rule = self.timing.precharge_min_ns

        def restore(candidate, corner):
            return self.at(candidate, columns, corner, ("restore",))["restore_ns"]
        return self.smallest(feet, lambda ns: restored(ns, rule), restore, "max"), feet[-1]

    def final(self, foot, columns):
        table = {c.name: self.at(foot, columns, c, DECKS) for c in self.corners}
        row = self.row(foot, columns)
        if len(row.feet) == 1:
            for name, f in table.items():
                f["hand_mv"] = hand_rise_mv(f["ron_ohm"], row.wire, [f[f"i{k}_ua"] for k in range(columns)], row.feet)
                if abs(f["hand_mv"] - f["rise_mv"]) > HAND_TOLERANCE * f["rise_mv"]:
                    raise MeasureError(f"{self.kit.name}: {foot.label}, {columns} columns, {name}: the hand "
                                       f"calculation gives {f['hand_mv']:.1f} mV against {f['rise_mv']:.1f} mV")
        return table


def swapped(path, name, pattern, replacement):
    """A copy of a netlist beside it with pattern replaced; a netlist without the pattern fails."""
    text = path.read_text()
    changed, count = re.subn(pattern, replacement, text)
    if not count:
        raise InputError(f"{path}: nothing matches {pattern!r}")
    target = path.with_name(name)
    target.write_text(changed)
    return target


def extract_parts(kit, sizes, timing, folder):
    """sram8t_vcg_cell and sram8t_foot built with sizes in folder and extracted by signoff; a folder
    that holds both netlists already is used as it is."""
    folder = Path(folder).resolve()
    out = folder / "build" / "extracted"
    paths = {"cell": out / "sram8t_vcg_cell.spice", "foot": out / "sram8t_foot.spice",
             "gds": folder / "build" / kit.name / "gds" / "sram8t_vcg_cell.gds"}
    if all(path.is_file() for path in paths.values()):
        return paths
    extract(kit, sizes, timing, folder, ("sram8t_vcg_cell", "sram8t_foot"), config=CONFIGS[kit.name])
    if not paths["gds"].is_file():
        raise sim.SimulationError(f"the build in {folder} wrote no {paths['gds'].name}")
    return paths


# the study of one kit

@dataclass
class Choice:
    columns: int
    attempts: list
    foot: Foot | None = None
    fp_top: Foot | None = None
    table: dict | None = None
    restores: bool = False
    fp_lvt: tuple | None = None


def size_kit(study):
    kit = study.kit
    start_fp = study.base["fp"].fingers
    choices = []
    for columns in COLUMNS:
        choice = Choice(columns, [])
        options = ["end"] + (["end_lvt"] if kit.name in LVT_NFET else []) + ["taps"]
        # every option is tried, so that the report compares them on the same row
        for option in options:
            found, top = study.size_fn(option, columns, start_fp)
            choice.attempts.append((option, found, top))
        passing = [found for _, found, _ in choice.attempts if found is not None]
        if passing:
            foot = passing[0]
            with_fp, choice.fp_top = study.size_fp(foot, columns)
            if with_fp is not None:
                # FP adds drain capacitance to RGND, so the read is judged again with the final FP
                final = study.final(with_fp, columns)
                if all(meets(f["read_ratio"]) for f in final.values()):
                    choice.foot, choice.table, choice.restores = with_fp, final, True
                else:
                    choice.attempts.append((f"{foot.option} with FP {with_fp.fp}", None, with_fp))
            else:
                choice.foot, choice.table = foot, study.final(foot, columns)
                choice.attempts.append((f"{foot.option}, FP up to {choice.fp_top.fp} fingers", None, choice.fp_top))
                # the low-threshold FP is tried on the shorter row only, to keep the run within a session
                if study.kit.mos["pre"].threshold == "lvt" and columns == COLUMNS[0]:
                    lvt = Foot(foot.option + FP_LVT, foot.fn, foot.fp)
                    found, top = study.size_fp(lvt, columns)
                    choice.fp_lvt = (found, top)
        choices.append(choice)
    return choices


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.studies.foot")
    parser.add_argument("--kit", required=True, help=f"{', '.join(KITS)} or both")
    parser.add_argument("--run", required=True, help="name of the run, such as foot-sizing-1")
    parser.add_argument("--out", default="build/studies/foot")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "frieze_tile.studies.foot", *argv])

    def log(line):
        print(line, flush=True)

    try:
        kits = [load_kit(name) for name in (KITS if args.kit == "both" else (args.kit,))]
        results = {}
        for kit in kits:
            study = Study(kit, Path(args.out) / args.run / kit.name, log, command, args.run)
            results[kit.name] = (study, size_kit(study))
    except InputError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    except (sim.SimulationError, MeasureError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    write_report(args.report, results, args.run, command)
    log(f"wrote {args.report}")
    return 0 if all(c.restores for _, choices in results.values() for c in choices) else 1




# the sizing report

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def ns(value):
    return "not reached" if math.isinf(value) else f"{value:.2f}"


def corner_text(corner):
    return f"{corner.process}, {corner.temp:g} C"


def um(nm):
    return f"{nm / 1000:g}"


def foot_text(study, foot):
    sizes = study.sizes(foot)
    fn, fp = sizes["fn"], sizes["fp"]
    model = LVT_NFET[study.kit.name][1] if foot.option == "end_lvt" else study.kit.mos["nfet"].model
    return (f"FN {fn.fingers} x {um(fn.w)}/{um(fn.l)} um ({model}), FP {fp.fingers} x {um(fp.w)}/{um(fp.l)} um "
            f"({study.kit.mos['pfet'].model})")


def counted(corners):
    return f"{corners} corner{'' if corners == 1 else 's'}"


def stored(study, foot, columns, deck, name):
    """A figure of foot at every corner where the study holds it."""
    found = {}
    for corner in study.corners:
        figures = study.store.get((study.kit.name, foot.option, columns, foot.fn, foot.fp, corner.name, deck))
        if figures is not None:
            found[corner.name] = figures[name]
    return found


def attempt_rows(study, choice):
    """One row for each option tried. The largest foot of an option that fails is simulated
    only up to the first corner where it fails."""
    by_name = {c.name: c for c in study.corners}
    rows = []
    for option, found, top in choice.attempts:
        if option in OPTIONS:
            ratios = stored(study, top, choice.columns, "read", "read_ratio")
            corner, ratio = worst(ratios, "min")
            feet = len(study.row(top, choice.columns).feet)
            outcome = (f"meets {SHARE:g} at every corner with FN {found.fn} fingers" if found is not None else
                       f"misses {SHARE:g} with the largest foot")
            rows.append((OPTIONS[option], choice.columns, f"{feet} x FN {top.fn} fingers",
                         f"{ratio:.3f} ({corner_text(by_name[corner])}, {counted(len(ratios))})", outcome))
        else:
            restores = stored(study, top, choice.columns, "restore", "restore_ns")
            corner, slowest = max(restores.items(), key=lambda item: item[1])
            unit = "" if math.isinf(slowest) else " ns"
            rows.append((f"FP of {study.kit.mos['pfet'].model} on the chosen FN", choice.columns, f"FP {top.fp} fingers",
                         f"restore {ns(slowest)}{unit} ({corner_text(by_name[corner])}, {counted(len(restores))})",
                         f"misses the {study.timing.precharge_min_ns:g} ns restore"))
    return rows


def kit_section(study, choices):
    kit = study.kit
    parts = [f"## {kit.name}"]
    parts.append(table(("run", "command", "ngspice runs kept"), [
        (study.run, f"`{study.command}`", len(study.store.rows))]))
    parts.append(f"Every figure in this section is from run {study.run}. The command resumes from the results "
                 f"that the run keeps, so a run cut short and started again with the same name gives the same "
                 f"figures.")
    lengths = []
    for choice in choices:
        foot = choice.foot or choice.attempts[0][2]
        row = study.row(Foot("end", foot.fn, foot.fp), choice.columns)
        lengths.append((choice.columns, f"{row.length_nm / 1000:g}", f"{sum(o for _, _, o in row.wire):.1f}"))
    parts.append(
        f"RGND is drawn {um(study.width_nm)} um wide on {kit.lef_layers['h']} across the {um(study.cell_nm)} um "
        f"of the VCG cell. At the {1000 * study.sheet:g} mohm per square of the kit's Magic extraction "
        f"(ngspice style, typical variant) one cell pitch is {study.ohms_per_pitch:.2f} ohm. The resistance from "
        f"the end foot to the far cell follows for each row.")
    parts.append(table(("columns", "row with tap strips (um)", "foot to far cell (ohm)"), lengths))

    rows = []
    for choice in choices:
        if choice.foot is None:
            rows.append((choice.columns, "none meets the criteria", "", "", "", ""))
            continue
        f = choice.table
        by_name = {c.name: c for c in study.corners}
        ratio_corner, ratio = worst({n: v["read_ratio"] for n, v in f.items()}, "min")
        rise_corner, rise = worst({n: v["rise_mv"] for n, v in f.items()}, "max")
        restore_corner, restore = max(((n, v["restore_ns"]) for n, v in f.items()), key=lambda item: item[1])
        width = study.foot_width(choice.foot)
        feet = len(study.row(choice.foot, choice.columns).feet)
        devices = foot_text(study, choice.foot) if feet == 1 else f"{feet} feet, each {foot_text(study, choice.foot)}"
        rows.append((choice.columns, OPTIONS[choice.foot.option], devices, um(width),
                     f"{ratio:.3f} ({corner_text(by_name[ratio_corner])})",
                     f"{rise:.1f} ({corner_text(by_name[rise_corner])})",
                     f"{ns(restore)} ({corner_text(by_name[restore_corner])})",
                     "yes" if choice.restores else "no"))
    parts.append(f"The chosen foot of each row length, with its worst corners. Where no FP restores RGND within "
                 f"{study.timing.precharge_min_ns:g} ns, the FN found is given with FP at its designed count.")
    parts.append(table(("columns", "foot", "devices", "foot cell width (um)", "read ratio, least",
                        "RGND rise (mV), most", "restore (ns), slowest", "FP restores in time"), rows))

    for choice in choices:
        if choice.table is None:
            continue
        foot = choice.foot or choice.attempts[-1][2]
        rows = []
        for corner in study.corners:
            f = choice.table[corner.name]
            rows.append((corner_text(corner), f"{f['rise_mv']:.1f}", f"{f['worst_ua']:.2f}", f"{f['lone_ua']:.2f}",
                         f"{f['current_ratio']:.3f}", ns(f["worst_ns"]), ns(f["ideal_ns"]), f"{f['read_ratio']:.3f}",
                         ns(f["lone_ns"]), f"{f['qb_ideal_mv']:.0f}", f"{f['row_ua']:.0f}", ns(f["restore_ns"])))
        feet = len(study.row(foot, choice.columns).feet)
        on = foot_text(study, foot) if feet == 1 else f"{feet} feet, each {foot_text(study, foot)}"
        parts.append(f"A row of {choice.columns} zeros on {on}, at every corner at "
                     f"{study.corners[0].vdd:g} V. The rise and the currents are DC figures with every RBL at the "
                     f"supply, and the worst cell is the one with the least current. The read times run from RWL at half the supply "
                     f"to RBL below {1000 * READ_LEVEL:g} mV on {RBL_FF[kit.name]:g} fF. The read ratio is that of "
                     f"the lone cell on an ideal foot to the worst cell, and QB is the lowest that the ideal-foot "
                     f"cell's QB reaches during the read. A restore not reached took longer than the window of "
                     f"{RESTORE_WINDOWS * study.timing.precharge_min_ns:g} ns after RWL fell.")
        parts.append(table(("corner", "RGND rise (mV)", "worst cell (uA)", "lone cell (uA)", "current ratio",
                            "worst cell read (ns)", "ideal-foot cell read (ns)", "read ratio",
                            "lone cell on VSS read (ns)", "QB (mV)", "row current (uA)", "restore (ns)"), rows))

    for choice in choices:
        if choice.table is None or "hand_mv" not in next(iter(choice.table.values())):
            continue
        rows = []
        for corner in study.corners:
            f = choice.table[corner.name]
            wire = f["hand_mv"] - f["ron_ohm"] * f["row_ua"] / 1000
            rows.append((corner_text(corner), f"{f['ron_ohm']:.1f}", f"{f['row_ua']:.0f}",
                         f"{f['ron_ohm'] * f['row_ua'] / 1000:.1f}", f"{wire:.1f}", f"{f['hand_mv']:.1f}",
                         f"{f['rise_mv']:.1f}", f"{100 * (f['hand_mv'] / f['rise_mv'] - 1):+.0f}%"))
        parts.append(f"The RGND rise of the row of {choice.columns} against a hand calculation: the foot's "
                     f"on-resistance from its own DC run (RGND forced to {1000 * RON_V:g} mV) times the row's "
                     f"current, plus each wire segment times the current of the cells beyond it. The study "
                     f"fails where the two differ by more than {HAND_TOLERANCE:.0%}.")
        parts.append(table(("corner", "foot R (ohm)", "row current (uA)", "foot share (mV)", "wire share (mV)",
                            "hand (mV)", "simulated (mV)", "difference"), rows))

    by_name = {c.name: c for c in study.corners}
    for choice in choices:
        if choice.fp_lvt is None:
            continue
        found, top = choice.fp_lvt
        shown = found or top
        restores = stored(study, shown, choice.columns, "restore", "restore_ns")
        rows = [(corner_text(by_name[name]), ns(value)) for name, value in restores.items()]
        pre = kit.mos["pre"]
        outcome = (f"restores RGND within {study.timing.precharge_min_ns:g} ns at every corner with {found.fp} fingers"
                   if found else f"misses {study.timing.precharge_min_ns:g} ns even with {top.fp} fingers")
        parts.append(f"No FP of the standard pfet restores RGND in time on the row of {choice.columns}, so FP of "
                     f"{pre.model} at its least length of {um(pre.min_l_nm)} um was tried in the testbench, with "
                     f"the device swapped in the extracted foot: it {outcome}. Restore times of FP with {shown.fp} fingers:")
        parts.append(table(("corner", "restore (ns)"), rows))

    rows = [row for choice in choices for row in attempt_rows(study, choice)]
    parts.append("Every option tried, in order. The largest foot of each is simulated corner by corner and "
                 "stops at the first corner that misses, so the corners counted are those simulated.")
    parts.append(table(("option", "columns", "largest", "worst figure of the largest", "outcome"), rows))
    return "\n\n".join(parts) + "\n"


def report_head(kits):
    rows = [(name, f"{FINGER_NM[name]['fn'] / 1000:g}", f"{FINGER_NM[name]['fp'] / 1000:g}",
             f"{RBL_FF[name]:g}") for name in kits]
    return f"""# Foot driver sizing

The foot driver sram8t_foot of a VCG row is an inverter of RWL that drives the row's virtual
ground RGND: FN pulls it to VSS while the row is read, and FP returns it to VDD after RWL falls.
frieze_tile/studies/foot.py sizes both at every corner of the VCG specification, at the
specification's supply, on the read of a whole row of zeros, which draws the most current
through RGND, and writes this report from the figures that its run keeps. The RGND wire's
resistance is counted.

## Testbench

The row is built from netlists that `signoff extract` made of sram8t_vcg_cell and sram8t_foot
drawn with each candidate size. The foot stands at one end of the row, or a foot stands at every
tap strip, and one VCG cell stands at the centre of every live column. Each cell's RGND port is its own node, joined to the next by
the resistance of the RGND track between them. Column positions and tap strips are those of
the release-1 array plan for the VCG cell and tap strip. The resistance is the track's length
over its drawn width, read from the RGND pin of the built cell, times the sheet resistance of
the kit's Magic extraction. Every cell stores 0 (QB at VDD), and RWL drives every RDA gate and
the foot's gates from an ideal source. A lone cell with RGND on VSS sits in the same deck as
the reference. The decks are these:

{table(("deck", "conditions", "figures"), [
    ("dc", "RWL at the supply, every RBL held at the supply", "RGND at every cell, the read current of every cell and of the lone cell, the foot's current"),
    ("read", f"every RBL on a capacitor of a 16-row column and precharged, RWL rising in the design's edge, and a second lone cell whose RGND falls with RWL from an ideal source", f"read time of every cell and of both lone cells, RWL at half the supply to RBL below {1000 * READ_LEVEL:g} mV"),
    ("restore", "the row read with every RBL at 0 V, then RWL falling in the design's edge", f"time from RWL at half the supply until every RGND node stays within {RESTORED_MV} mV of the supply"),
    ("ron", f"the foot alone with RWL at the supply and RGND forced to {1000 * RON_V:g} mV", "the foot's on-resistance, for the hand calculation"),
])}

The RBL capacitor is the largest RBL capacitance over the corners on the extracted
sram8t_col16 of release 1 (the bitcell sizing report, runs sizing-sky130A-mismatch-2 and
sizing-ihp-sg13g2-mismatch). The extracted cell's own RBL load is counted a second time on top
of it, one of the 18 read-stack drains that the column's figure holds. The wordline's
resistance is not modelled.

## Criteria

The worst cell of a row of zeros must read within 1/{SHARE:g} of the read time of a lone VCG
cell on an ideal foot, whose RGND falls from the supply to VSS with RWL's edge, at every
corner: the read ratio, the ideal-foot cell's read time over the worst cell's, must be
{SHARE:g} or more. The foot then costs the read at most {100 * (1 / SHARE - 1):.0f}% of its time,
the same share at every corner, so that the cold slow corners keep the margin that the read
stack was sized with below the read access limit. A criterion in volts would be set at the
fast hot corner, where the drop is largest and costs least.

The reference is the ideal foot and not a cell on VSS, because the fall of RGND itself slows
the read by more than any foot can recover. RGND sits at the supply until RWL rises, and its
fall couples QB down through the gate of RDG, which is on. QB then returns to the supply through
the pull-up, which is weak at the cold corners. The tables give the lone cell on VSS as well, and
the gap between it and the ideal-foot cell is the cost of the port's swing, which no foot size
changes.

FP must restore RGND within the least PRE_N low time of the design's timing rules at every
corner, so that the next read of another row finds every unaccessed read stack with no
drain-source voltage.

FN is searched in steps of two fingers of the widest finger that the nfet band holds, up to the
largest foot cell that is no wider than {WIDEST_CELLS} VCG cells, with FP at its designed count or
FN's, whichever is less. The largest foot is simulated first, corner by corner until one misses,
then the worst corner is searched by bisection and the size found is checked at every corner
again. The kit's
low-threshold nfet as FN (sky130A only, because ihp-sg13g2 has no low-threshold device among
its low-voltage MOS models) and a foot of the standard nfet at every tap strip are searched on
every row as well, and the first of the three options that meets the criterion is chosen.
FP is then searched the same way from one finger to FN's count, and the
read is judged again with the final FP, because FP's drains load RGND.

{table(("kit", "FN finger (um)", "FP finger (um)", "RBL (fF)"), rows)}
"""


def write_report(path, results, run, command):
    parts = [report_head(list(results))]
    for name in results:
        study, choices = results[name]
        parts.append(kit_section(study, choices))
    text = "\n".join(parts)
    write_atomic(path, lambda tmp: Path(tmp).write_text(text))


if __name__ == "__main__":
    sys.exit(main())
