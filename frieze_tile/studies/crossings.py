"""The benches of the tile, the column and the 16x16 array at the crossings of corners that the
specification's ranges allow, on netlists from signoff extract, run outside signoff and CI."""

import argparse
import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from frieze_tile.corners import PROCESSES, RESCAP, Crossing, header
from frieze_tile.errors import InputError
from frieze_tile.extracted import CONFIGS, ROOT
from frieze_tile.kits import KITS, load_kit
from frieze_tile.measure import MeasureError, worst

TEMPS = (-40, 27, 125)
SEEDS = tuple(range(1, 41))
WORKERS = 4
# nominal supply of the core devices that the cells are drawn with
NOMINAL = {"sky130A": 1.8, "ihp-sg13g2": 1.2}
BLOCKS = {"hold": "sram8t_tile", "write": "sram8t_tile", "read": "sram8t_tile", "drv": "sram8t_tile",
          "settle": "sram8t_tile", "access": "sram8t_col16", "pattern": "sram8t_array_16x16"}
TILE_BENCHES = ("hold", "write", "read", "settle")
# rows whose worst corner takes the mismatch samples, and the bench that prints each
MISMATCH = (("hold_snm", "hold"), ("write_margin", "write"), ("read_access", "access"),
            ("write_settle", "settle"))
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(m40|27|125)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def parse_corner(corner):
    """Process and temperature of a corner name such as fs_m40."""
    match = CORNER.match(corner)
    if not match:
        raise InputError(f"{corner!r} is not a corner name of the form fs_m40")
    process, temp = match.groups()
    return process, -40 if temp == "m40" else int(temp)


def plan(kit_name, vmin, worst_corners):
    """Every (crossing, bench) of the study on one kit.

    worst_corners gives the corner at which each row of MISMATCH is worst."""
    if kit_name not in RESCAP:
        raise InputError(f"no resistor and capacitor corners known for kit {kit_name!r}")
    typical, slow, fast = RESCAP[kit_name]
    jobs = []

    # resistor and capacitor corners against every transistor corner
    for process in PROCESSES:
        for temp in TEMPS:
            for rescap in (slow, fast):
                crossing = Crossing("rescap", process, temp, vmin, rescap)
                # the specification sets DRV at 27 C
                benches = TILE_BENCHES + ("access",) + (("drv",) if temp == 27 else ())
                jobs += [(crossing, bench) for bench in benches]

    # the pattern bench at slow and cold, at the slowest read and at fast and hot, low supply
    read_process, read_temp = parse_corner(worst_corners["read_access"])
    for crossing in {Crossing("rescap", "ss", -40, vmin, slow), Crossing("rescap", read_process, read_temp, vmin, slow),
                     Crossing("rescap", "ff", 125, vmin, fast)}:
        jobs.append((crossing, "pattern"))

    # nominal supply at fast and hot
    nominal = Crossing("nominal", "ff", 125, NOMINAL[kit_name], typical)
    jobs += [(nominal, bench) for bench in TILE_BENCHES + ("access", "pattern")]

    # mismatch at each row's worst corner
    for row, bench in MISMATCH:
        process, temp = parse_corner(worst_corners[row])
        jobs += [(Crossing("mismatch", process, temp, vmin, typical, seed), bench) for seed in SEEDS]
    return sorted(jobs, key=lambda job: (job[0].kind, job[0].name, job[1]))


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    key: str
    low: float | None
    high: float | None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = ""

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".strip()
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}".strip()
        if self.high is not None:
            return f"at most {self.high:g} {self.unit}".strip()
        return "no limit"

    @property
    def sense(self):
        return "max" if self.high is not None and self.low is None else "min"


def load_rows(kit_name):
    """The specification rows of a kit whose figures the benches of BLOCKS print, from the locked
    limits file and the design's own configuration."""
    config = CONFIGS.get(kit_name)
    if config is None:
        raise InputError(f"no signoff configuration for kit {kit_name!r}")
    rows = []
    for path in (ROOT / "signoff" / f"{config}.limits.toml", ROOT / "signoff" / f"{config}.toml"):
        try:
            entries = tomllib.loads(path.read_text()).get("spec", [])
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
            raise InputError(f"{path} cannot be read: {err}") from None
        for entry in entries:
            bench, _, key = entry["figure"].partition(".")
            if bench not in BLOCKS:
                continue
            rows.append(Row(entry["name"], bench, key, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            entry.get("stretch", False), entry.get("samples", 0), entry.get("statistic", "")))
    if not rows:
        raise InputError(f"no specification rows of the benches found for {config}")
    return rows


def worst_corners(path, rows):
    """The corner at which each row is worst in a signoff run's spec/values.csv: the least value of a
    row with a lower limit, the greatest of one with an upper limit. rows maps a row to min or max."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError as err:
        raise InputError(f"{path} cannot be read: {err}") from None
    found = {}
    for entry in entries:
        if entry.get("row") not in rows:
            continue
        where, text = entry.get("where") or "", entry.get("value") or ""
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}: row {entry['row']} at {where!r} has the value {text!r}") from None
        parse_corner(where)
        found.setdefault(entry["row"], {})[where] = value
    picks = {}
    for row, sense in rows.items():
        if row not in found:
            raise InputError(f"{path} holds no value of row {row}")
        try:
            picks[row], _ = worst(found[row], sense)
        except MeasureError as err:
            raise InputError(f"{path}: row {row}: {err}") from None
    return picks


def bench_figures(text):
    """Figures that a bench printed as 'name = value', one a line."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise InputError(f"bench output line {line.strip()!r} is not of the form name = value")
        name, value = match.group(1), float_or_none(match.group(2))
        if value is None:
            raise InputError(f"bench output {name} = {match.group(2)!r} is not a number")
        if name in figures:
            raise InputError(f"bench output {name} printed twice")
        figures[name] = value
    if not figures:
        raise InputError("the bench printed no figure")
    return figures


def float_or_none(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


@dataclass
class Outcome:
    kit: str
    crossing: Crossing
    bench: str
    figures: dict | None = None
    error: str = ""
    notes: list = field(default_factory=list)
    seconds: float = 0.0


def run_job(kit_name, crossing, bench, folder, netlist, root=None):
    """Run one bench at one crossing as signoff runs it, in a folder of its own. The kit's
    ngspice start-up file lies beside every deck, as the benches put it there."""
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    outcome = Outcome(kit_name, crossing, bench)
    try:
        (folder / "header.spice").write_text(header(kit_name, crossing, root))
    except InputError as err:
        outcome.error = str(err)
        return outcome
    shutil.copyfile(netlist, folder / "cells.spice")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=crossing.name,
               SIGNOFF_PROCESS=crossing.process, SIGNOFF_VDD=f"{crossing.supply:g}",
               SIGNOFF_TEMP=str(crossing.temp), SIGNOFF_SEED=str(crossing.seed or 1), OMP_NUM_THREADS="1")
    start = time.monotonic()
    done = subprocess.run([sys.executable, "-m", "frieze_tile.benches", bench, "--kit", kit_name], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    outcome.seconds = time.monotonic() - start
    (folder / "command.log").write_text(done.stdout + done.stderr)
    outcome.notes = [line for line in done.stderr.splitlines() if line.startswith(f"{bench}: ")]
    if done.returncode != 0:
        last = done.stderr.strip().splitlines()[-1:] or [f"exit {done.returncode}"]
        outcome.error = last[0]
        return outcome
    try:
        outcome.figures = bench_figures(done.stdout)
    except InputError as err:
        outcome.error = str(err)
    return outcome


@dataclass(frozen=True)
class Verdict:
    kit: str
    block: str
    crossing: str
    row: Row
    figure: float | None
    status: str
    detail: str = ""


def judge(row, value):
    """met, missed or measured (a row with no limit); a missing figure is missed."""
    if value is None:
        return "missed"
    if row.low is None and row.high is None:
        return "measured"
    if (row.low is not None and value < row.low) or (row.high is not None and value > row.high):
        return "missed"
    return "met"


def single_verdicts(outcome, rows):
    """Every row of the outcome's bench at a crossing without mismatch."""
    verdicts = []
    for row in rows:
        if row.bench != outcome.bench or row.samples:
            continue
        if outcome.figures is None:
            verdicts.append(Verdict(outcome.kit, BLOCKS[row.bench], outcome.crossing.name, row, None, "failed",
                                    outcome.error))
            continue
        value = outcome.figures.get(row.key)
        detail = "; ".join(outcome.notes) if value is None else ""
        if value is None and not detail:
            detail = f"the bench printed no {row.key}"
        verdicts.append(Verdict(outcome.kit, BLOCKS[row.bench], outcome.crossing.name, row, value,
                                judge(row, value), detail))
    return verdicts


def sample_verdicts(outcomes, rows):
    """The rows of one bench over the mismatch samples at one corner: a row with a statistic on
    its statistic where the bench has such rows, and otherwise every row on its worst sample,
    the rows that hold every sample among them."""
    first = outcomes[0]
    label = f"{first.crossing.corner}_{first.crossing.rescap}, {len(outcomes)} seeds"
    bench_rows = [row for row in rows if row.bench == first.bench]
    statistic_rows = [row for row in bench_rows if row.statistic]
    chosen = statistic_rows or bench_rows
    failed = [o for o in outcomes if o.figures is None]
    verdicts = []
    for row in chosen:
        if failed:
            verdicts.append(Verdict(first.kit, BLOCKS[row.bench], label, row, None, "failed",
                                    f"seed {failed[0].crossing.seed}: {failed[0].error}"))
            continue
        values = {o.crossing.seed: o.figures.get(row.key) for o in outcomes}
        lacking = [seed for seed, value in values.items() if value is None]
        if lacking:
            verdicts.append(Verdict(first.kit, BLOCKS[row.bench], label, row, None, "missed",
                                    f"no {row.key} printed at seed {lacking[0]}"))
            continue
        mean, sigma = statistics.mean(values.values()), statistics.stdev(values.values())
        spread = f"mean {mean:.4g}, sigma {sigma:.4g}"
        if row.statistic:
            if row.statistic != "3sigma":
                raise InputError(f"row {row.name}: statistic {row.statistic!r} is not handled")
            value = mean - 3 * sigma if row.sense == "min" else mean + 3 * sigma
            detail = f"3 sigma about the mean; {spread}"
        else:
            seed, value = worst(values, row.sense)
            detail = f"worst sample, seed {seed}; {spread}"
        verdicts.append(Verdict(first.kit, BLOCKS[row.bench], label, row, value, judge(row, value), detail))
    return verdicts


def verdicts_of(outcomes, rows_by_kit):
    verdicts, groups = [], {}
    for outcome in outcomes:
        if outcome.crossing.seed:
            key = (outcome.kit, outcome.bench, outcome.crossing.corner, outcome.crossing.rescap)
            groups.setdefault(key, []).append(outcome)
        else:
            verdicts += single_verdicts(outcome, rows_by_kit[outcome.kit])
    for key, group in groups.items():
        verdicts += sample_verdicts(sorted(group, key=lambda o: o.crossing.seed), rows_by_kit[key[0]])
    return verdicts


def extract(kit_name, folder):
    """Netlists of the blocks from signoff extract, copied into folder because build/extracted is
    shared by the kits."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise InputError("signoff is not on PATH, so the blocks cannot be extracted")
    cells = sorted(set(BLOCKS.values()))
    done = subprocess.run([signoff, "extract", f"signoff/{CONFIGS[kit_name]}.toml", *cells], cwd=ROOT,
                          capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    paths = {}
    for cell in cells:
        source = ROOT / "build" / "extracted" / f"{cell}.spice"
        if done.returncode != 0 or not source.is_file():
            raise InputError(f"signoff extract of {kit_name} failed (exit {done.returncode}): see "
                             f"{folder / 'extract.log'}")
        paths[cell] = folder / f"{cell}.spice"
        shutil.copyfile(source, paths[cell])
    return paths


def write_results(path, outcomes):
    with path.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["kit", "crossing", "bench", "seconds", "figure", "value", "error"])
        for o in outcomes:
            for name, value in sorted((o.figures or {}).items()):
                out.writerow([o.kit, o.crossing.name, o.bench, f"{o.seconds:.1f}", name, f"{value:.6g}", ""])
            if o.figures is None:
                out.writerow([o.kit, o.crossing.name, o.bench, f"{o.seconds:.1f}", "", "", o.error])


def tables(verdicts, run_name):
    lines = []
    for kit in KITS:
        for block in dict.fromkeys(BLOCKS.values()):
            chosen = [v for v in verdicts if v.kit == kit and v.block == block]
            if not chosen:
                continue
            lines += ["", f"{kit}, {block}", "", "| crossing | row | figure | limit | status | run |",
                      "|---|---|---|---|---|---|"]
            for v in chosen:
                figure = "none" if v.figure is None else f"{v.figure:.4g} {v.row.unit}".strip()
                status = v.status + (" (stretch)" if v.row.stretch and v.status == "missed" else "")
                if v.detail and v.status != "met":
                    status += f": {v.detail}"
                lines.append(f"| {v.crossing} | {v.row.name} | {figure} | {v.row.limit} | {status} | {run_name} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.studies.crossings")
    parser.add_argument("--run", required=True, help="name of the run, and of its folder under build/crossings")
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff"),
                        help="folder of the last signoff run, whose CONFIG/spec/values.csv gives the worst corners")
    parser.add_argument("--kits", default=",".join(KITS))
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1))
    args = parser.parse_args(argv)
    out = ROOT / "build" / "crossings" / args.run
    started = time.monotonic()
    try:
        jobs, rows_by_kit = [], {}
        for name in args.kits.split(","):
            kit = load_kit(name)
            rows = load_rows(name)
            rows_by_kit[name] = rows
            senses = {row: next(r.sense for r in rows if r.name == row) for row, _ in MISMATCH}
            corners = worst_corners(Path(args.values) / CONFIGS[name] / "spec" / "values.csv", senses)
            print(f"{name}: worst corners of the last signoff run: "
                  f"{', '.join(f'{row} {corner}' for row, corner in corners.items())}", flush=True)
            netlists = extract(name, out / name / "netlists")
            jobs += [(name, crossing, bench, netlists[BLOCKS[bench]])
                     for crossing, bench in plan(name, kit.vmin, corners)]
    except InputError as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 2
    print(f"{len(jobs)} bench runs on {args.workers} workers", flush=True)

    # the longest benches first, so that the workers finish together
    order = {"pattern": 0, "access": 1, "drv": 2}
    jobs.sort(key=lambda job: order.get(job[2], 3))

    def one(job):
        name, crossing, bench, netlist = job
        outcome = run_job(name, crossing, bench, out / name / crossing.name / bench, netlist)
        state = f"failed: {outcome.error}" if outcome.figures is None else "done"
        print(f"{name} {crossing.name} {bench}: {state} in {outcome.seconds:.0f} s", flush=True)
        return outcome

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        outcomes = list(pool.map(one, jobs))
    write_results(out / "results.csv", outcomes)
    verdicts = verdicts_of(outcomes, rows_by_kit)
    text = tables(verdicts, args.run)
    (out / "tables.md").write_text(text)
    print(text)

    misses = [v for v in verdicts if v.status in ("missed", "failed") and not v.row.stretch]
    stretch = [v for v in verdicts if v.status == "missed" and v.row.stretch]
    for v in misses + stretch:
        figure = "none" if v.figure is None else f"{v.figure:.4g} {v.row.unit}".strip()
        print(f"{v.status}{' (stretch)' if v.row.stretch else ''}: {v.kit} {v.crossing} {v.row.name} {figure}, "
              f"limit {v.row.limit}; {v.detail}")
    print(f"{len(outcomes)} bench runs in {time.monotonic() - started:.0f} s; {len(misses)} rows missed or failed, "
          f"{len(stretch)} stretch rows missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
