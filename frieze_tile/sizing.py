import argparse
import datetime
import itertools
import math
import multiprocessing
import shlex
import shutil
import statistics
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from frieze_tile import benches, netlist, sim
from frieze_tile.benches import Run, dynamic
from frieze_tile.build import bitcell_outline, drawable
from frieze_tile.corners import RESCAP, Crossing
from frieze_tile.corners import header as corner_header
from frieze_tile.errors import InputError
from frieze_tile.extracted import CONFIGS, extract, sizes_text, um
from frieze_tile.kits import KITS, load_kit
from frieze_tile.layout import write_atomic
from frieze_tile.measure import MeasureError, worst
from frieze_tile.sizes import Size, Sizes, default_sizes_file, load_sizes
from frieze_tile.timing import ABOUT as TIMING_ABOUT
from frieze_tile.timing import NAMES as TIMING_NAMES
from frieze_tile.timing import Timing

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
REPORT = ROOT / "doc" / "sizing.md"

# rows of the specification that the 6T core is sized for, and the row that bounds the read
CORE_ROWS = ("hold_snm", "write_margin")
ACCESS_ROW = "read_access"
RATIO_ROW = "read_current_ratio"
DRV_ROW = "drv"

# The design's timing rules. Sizing meets them at every corner and writes them into the
# designs file, which every bench, model and document reads.
TIMING = {
    "sky130A": Timing(edge_ns=0.2, write_pulse_ns=2.0, write_to_read_ns=25.0, precharge_min_ns=4.0,
                      read_end_max_ns=50.0),
    "ihp-sg13g2": Timing(edge_ns=0.2, write_pulse_ns=2.0, write_to_read_ns=2.0, precharge_min_ns=2.0,
                         read_end_max_ns=50.0),
}

# Candidate sizes in nm. The pull-ups are short and may be widened, because on sky130A at the
# cold corner with the slow pfet a long or narrow pull-up leaves a written high node far below
# the supply for tens of ns, and under mismatch a pull-up of 1.05 um settled 8 of 40 writes
# late (run crossings-1). A wider pull-up needs a wider AX to keep the write margin. The read
# stack width is walked on READ_STEP_NM between the two ends of read_w at each length of
# read_l, and the precharge tries every finger count with each finger width. On sky130A the
# read stack may be longer than the least length, because the least-length nfet carries three
# times the mismatch of a 0.30 um one of the same width (run crossings-1).
# The sky130A grid was narrowed after run sizing-sky130A-mismatch, which searched pu_w 1050 to
# 3000, ax_w 2300 to 3000, read_w from 1000 and read_l 150, 250 and 300, and was stopped by the
# end of its session during its final stage, so it wrote no report. Its log and folders showed
# that no 0.15 um read stack up to 2.5 um kept its draw within READ_MISMATCH_NS, that the core
# with AX 2.3 um met every row, and that the read stack settled at 0.30 um. A wider AX only
# adds area, and the 0.15 and 0.25 um ladders cost about 20 minutes of serial steps each round.
SEARCH = {
    "sky130A": {"pu_w": (1050, 2100, 2600), "pu_l": (150,), "pd_w": (420, 630, 840),
                "ax_w": (2300,), "read_w": (1500, 2500), "read_l": (300,),
                "pre_w": (420, 520, 600), "pre_fingers": (1, 2, 3, 4, 5, 6)},
    "ihp-sg13g2": {"pu_w": (150,), "pu_l": (130, 200, 260, 330, 390), "pd_w": (150, 300, 450),
                   "ax_w": (300, 400, 600, 800), "read_w": (150, 800), "read_l": (130,), "pre_w": (150, 300, 450),
                   "pre_fingers": (1, 2, 3, 4, 5, 6)},
}
READ_STEP_NM = 10

# a core candidate keeps this relative margin on hold SNM and write margin at every corner,
# and holds both values at this share of the DRV limit at the corners of the DRV row
CORE_FLOOR = 0.5
DRV_SHARE = 0.9
# candidates within this share of the least area are ties, won by the larger margin
TIE = 0.01
# shares of the timing rules that the extracted figures may use, leaving room for mismatch
SETTLE_SHARE = 0.8
PRECHARGE_SHARE = 0.8
# the read stack aims at this C dV / I time on the extracted column at its slowest corner
READ_TARGET_NS = 4.0
# Mismatch draws with the fixed seeds of the crossings study, at the slowest corner of the read
# and of the write settle. The read stack keeps its C dV / I at the mean plus READ_SIGMAS
# standard deviations within READ_MISMATCH_NS, which leaves the access testbench's RWL edge and
# other neighbour pattern below the 5 ns limit. READ_SIGMAS is 4, since a 32x32 macro holds 1024
# read stacks and 3 sigma covers about one in 740, while a longer read stack costs little area.
# The write settles at the mean plus SIGMAS standard deviations within the write-to-read time.
SEEDS = tuple(range(1, 41))
SIGMAS = 3
READ_SIGMAS = 4
READ_MISMATCH_NS = 4.5
DRAW_STEP_NM = 50
# column stages until the precharge and the read stack stop moving
ROUNDS = 4
CAP_FREQUENCY = 1e6
TILE, COLUMN = "sram8t_tile", "sram8t_col16"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Draw:
    """A figure at one corner without mismatch and over the fixed seeds of a draw."""
    corner: str
    nominal: float
    mean: float
    sigma: float
    high: float
    seed: int
    worst: float
    samples: int
    sigmas: float = SIGMAS

    @property
    def three(self):
        """The mean plus three standard deviations, which the sizing report gives for every draw."""
        return self.mean + 3 * self.sigma

    def within(self, bound):
        """Both the high end and the slowest sample lie within bound. Times go as the inverse of a
        current that falls steeply with a threshold, so the slowest of the samples can lie past
        the mean plus three standard deviations, as in run crossings-1."""
        return self.high <= bound and self.worst <= bound


@dataclass(frozen=True)
class Spec:
    path: Path
    corners: tuple
    limits: dict
    access_ns: float
    ratio: float
    drv: tuple = (0.0, ())


def load_spec(kit, folder=SIGNOFF):
    """Corners and the sizing rows of the kit's locked limits file of the 8T cell and its arrays.

    The file is named by the kit's configuration, since the limits files of the second release
    (sram8t_vcg_* and sram8t_macro_*) name the same signoff kit."""
    path = Path(folder) / f"{CONFIGS[kit.name]}.limits.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"no limits file {path} for {kit.name}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise InputError(f"limits file {path} is not valid TOML: {err}") from None
    if data.get("kit") != kit.signoff_kit:
        raise InputError(f"limits file {path} is for signoff kit {data.get('kit')}, not {kit.signoff_kit}")

    corners = tuple(Corner(c["name"], c["process"], c["temp"], c["vdd"]) for c in data.get("corner", ()))
    if not corners:
        raise InputError(f"{path} lists no corners")
    rows = {row["name"]: row for row in data.get("spec", ())}
    names = [c.name for c in corners]
    limits = {}
    for name in CORE_ROWS:
        row = rows.get(name)
        if row is None or "min" not in row:
            raise InputError(f"{path}: row {name} with a lower limit is missing")
        limits[name] = (float(row["min"]), tuple(row.get("corners", names)))
    access, ratio = rows.get(ACCESS_ROW), rows.get(RATIO_ROW)
    if access is None or "max" not in access:
        raise InputError(f"{path}: row {ACCESS_ROW} with an upper limit is missing")
    if ratio is None or "min" not in ratio:
        raise InputError(f"{path}: row {RATIO_ROW} with a lower limit is missing")
    drv = rows.get(DRV_ROW)
    if drv is None or "max" not in drv:
        raise InputError(f"{path}: row {DRV_ROW} with an upper limit is missing")
    return Spec(path, corners, limits, float(access["max"]), float(ratio["min"]),
                (float(drv["max"]), tuple(drv.get("corners", names))))


def relative_margins(table, limits):
    """Worst corner of every row, its value and its margin relative to the limit.

    table[corner][row] holds the figures of one candidate, limits[row] = (minimum, corners).
    Returns {row: (corner, value, relative margin)}."""
    result = {}
    for row, (minimum, corners) in limits.items():
        if not (isinstance(minimum, (int, float)) and math.isfinite(minimum) and minimum > 0):
            raise MeasureError(f"{row}: limit {minimum!r} must be a positive number")
        values = {}
        for corner in corners:
            if not isinstance(table.get(corner), dict) or row not in table[corner]:
                raise MeasureError(f"{row} at {corner}: no figure")
            values[corner] = table[corner][row]
        corner, value = worst(values, "min")
        result[row] = (corner, value, (value - minimum) / minimum)
    return result


def score(table, limits):
    """The smaller relative margin of the rows, each at its worst corner."""
    return min(relative for _, _, relative in relative_margins(table, limits).values())


def area_groups(tables, limits, areas, floor):
    """Candidates whose score is floor or more, in groups of rising area.

    A group holds the candidates within TIE of its least area, the largest score first.
    Candidates below the floor are left out; none above it fails."""
    if not tables:
        raise MeasureError("no candidates to choose from")
    scores = {key: score(table, limits) for key, table in tables.items()}
    passing = [key for key in tables if scores[key] >= floor]
    if not passing:
        _, best = worst(scores, "max")
        raise MeasureError(f"no candidate keeps a relative margin of {floor:g} on every row: the best "
                           f"keeps {best:.3f}")
    for key in passing:
        area = areas.get(key)
        if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
            raise MeasureError(f"candidate {key}: area {area!r} is not a positive number")
    order = sorted(passing, key=lambda key: (areas[key], -scores[key], key))
    groups = []
    while order:
        least = areas[order[0]]
        group = [key for key in order if areas[key] <= least * (1 + TIE)]
        order = [key for key in order if key not in group]
        groups.append(sorted(group, key=lambda key: (-scores[key], areas[key], key)))
    return groups


def smallest_passing(widths, test, batch):
    """Smallest of the ascending widths that passes test, given that the last one passes.

    test takes a list of widths and returns one bool for each, so that a batch can run in
    parallel. Passing must be monotonic in width, and a wider width that fails is an error."""
    if batch < 1 or not widths:
        raise MeasureError("smallest_passing needs widths and a batch of at least one")
    low, high = -1, len(widths) - 1
    for _ in range(len(widths)):
        if high - low <= 1:
            return widths[high]
        if high - low - 1 <= batch:
            picks = list(range(low + 1, high))
        else:
            picks = [low + (high - low) * k // (batch + 1) for k in range(1, batch + 1)]
        results = test([widths[i] for i in picks])
        if len(results) != len(picks):
            raise MeasureError(f"{len(results)} results for {len(picks)} widths")
        passing = [i for i, ok in zip(picks, results) if ok]
        failing = [i for i, ok in zip(picks, results) if not ok]
        if passing and failing and max(failing) > min(passing):
            raise MeasureError(f"width {widths[min(passing)]} passes but the wider {widths[max(failing)]} fails")
        if passing:
            high = min(passing)
        if failing:
            low = max(failing)
    raise MeasureError("the width search did not converge")


def slowest(values):
    """Name and value of the largest of named times, where a time that was not reached is inf."""
    if not values:
        raise MeasureError("no times to pick the slowest from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"{name}: {value!r} is not a time")
    name = max(values, key=values.get)
    return name, values[name]


def spread(corner, nominal, values, sigmas=SIGMAS):
    """A Draw of per-seed times {seed: ns}: their mean, sample standard deviation, the mean
    plus sigmas times it, and the slowest seed. A time that was not reached is inf, and it
    makes the draw's high end inf."""
    if len(values) < 2:
        raise MeasureError(f"a draw at {corner} needs two samples or more, not {len(values)}")
    slowest({"without mismatch": nominal})
    seed, worst_value = slowest(values)
    times = list(values.values())
    if math.isinf(worst_value):
        mean = sigma = high = math.inf
    else:
        mean, sigma = statistics.mean(times), statistics.stdev(times)
        high = mean + sigmas * sigma
    return Draw(corner, nominal, mean, sigma, high, seed, worst_value, len(times), sigmas)


def least_gate_area(picks):
    """(length, width) of the least W * L among {length: width}, the shorter length on a tie."""
    if not picks:
        raise MeasureError("no read stack to choose from")
    for length, width in picks.items():
        for value in (length, width):
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise MeasureError(f"read stack {width} x {length} nm: sizes must be positive whole nm")
    length = min(picks, key=lambda l: (picks[l] * l, l))
    return length, picks[length]


def core_area(sizes):
    """Sum of W*L over the six devices of the 6T core, in um2."""
    return 2 * sum(sizes[role].w * sizes[role].l for role in ("pu", "pd", "ax")) / 1e6


def precharge_options(search):
    """(fingers, finger width) pairs by rising total width, fewer fingers first."""
    pairs = itertools.product(search["pre_fingers"], search["pre_w"])
    return sorted(pairs, key=lambda pair: (pair[0] * pair[1], pair[0]))


def read_widths(kit, search):
    step = max(READ_STEP_NM, kit.size_grid_nm)
    low, high = search["read_w"]
    return list(range(low, high + 1, step))


def with_roles(sizes, **roles):
    return Sizes(sizes.path, {**sizes.devices, **roles})


def read_size(kit, width, length=None):
    return Size(width, kit.mos["nfet"].min_l_nm if length is None else length)


def pre_size(kit, option):
    fingers, width = option
    return Size(width, kit.mos["pre"].min_l_nm, fingers)


def candidates(kit, search, base):
    """Core candidates of the grid, by name, each with the read stack and precharge of base."""
    nfet = kit.mos["nfet"]
    found = {}
    for pu_w, pu_l, pd_w, ax_w in itertools.product(search["pu_w"], search["pu_l"], search["pd_w"], search["ax_w"]):
        name = f"pu{pu_w}x{pu_l}_pd{pd_w}_ax{ax_w}"
        found[name] = with_roles(Sizes(f"candidate {name}", dict(base.devices)), pu=Size(pu_w, pu_l),
                                 pd=Size(pd_w, nfet.min_l_nm), ax=Size(ax_w, nfet.min_l_nm))
    return found


def check_search(kit, search):
    grid = kit.size_grid_nm
    bounds = {"pu_w": kit.mos["pfet"].min_w_nm, "pu_l": kit.mos["pfet"].min_l_nm,
              "pd_w": kit.mos["nfet"].min_w_nm, "ax_w": kit.mos["nfet"].min_w_nm,
              "read_w": kit.mos["nfet"].min_w_nm, "pre_w": kit.mos["pre"].min_w_nm}
    bounds["read_l"] = kit.mos["nfet"].min_l_nm
    for key, least in bounds.items():
        for value in search[key]:
            if value % grid or value < least:
                raise InputError(f"search {key} = {value} nm of {kit.name} is off the {grid} nm grid "
                                 f"or below {least} nm")
    if any(not isinstance(n, int) or n < 1 for n in search["pre_fingers"]):
        raise InputError(f"search pre_fingers of {kit.name} must be whole numbers of 1 or more")


def device_sizes(kit, width_nm):
    """Instance sizes of the unit nfet and pfet and of an RDA drain of the given width.

    The drain diffusion reaches the kit's sd_extension beyond the gate. sky130A sizes are in
    um through its library's scale option, so its areas take no suffix. Where lengths carry a
    u suffix, areas carry p (1e-12 m2)."""
    unit = kit.spice.get("unit", "")
    area = {"": "", "u": "p"}[unit]
    nfet, pfet = (netlist.um(kit.mos[kind].min_l_nm) for kind in ("nfet", "pfet"))
    extension = kit.rules["sd_extension"]
    drain = (f"w={netlist.um(width_nm)}{unit} l={nfet}{unit} ad={width_nm * extension / 1e6:g}{area} "
             f"pd={2 * (width_nm + extension) / 1000:g}{unit}")
    return f"w=1{unit} l={nfet}{unit}", f"w=1{unit} l={pfet}{unit}", drain


# jobs, one run folder each

def header(kit, corner, folder, seed=0):
    """The corner's models, or with a seed its mismatch models in the form of signoff's header."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    if seed:
        crossing = Crossing("mismatch", corner.process, corner.temp, corner.vdd, RESCAP[kit.name][0], seed)
        path.write_text(corner_header(kit.name, crossing))
    else:
        path.write_text(sim.model_header(kit, corner.process, corner.temp))
    return str(path)


def netlist_run(kit, path, corner, timing, folder, seed=0):
    folder = Path(folder).resolve()
    return Run(kit=kit, header=header(kit, corner, folder, seed), netlist=str(path), folder=folder,
               corner=corner.name, supply=corner.vdd, timing=timing)


def device_job(task):
    kit, corner, width_nm, folder = task
    folder = Path(folder)
    nfet_size, pfet_size, drain = device_sizes(kit, width_nm)
    deck = sim.render("device.sp.j2", header=header(kit, corner, folder), corner=corner.name,
                      supply=f"{corner.vdd:.6g}", nfet=kit.mos["nfet"].model, pfet=kit.mos["pfet"].model,
                      nfet_size=nfet_size, pfet_size=pfet_size, drain_size=drain, frequency=f"{CAP_FREQUENCY:g}")
    log = sim.run(deck, folder, kit, "device")
    found = sim.values(log, ["nfet_on", "nfet_off", "pfet_on", "pfet_off", "drain_cap"])
    for name, value in found.items():
        if not value > 0:
            raise MeasureError(f"{folder}: {name} = {value:g}, expected a positive value")
    return found


def core_job(task):
    """Hold SNM and write margin, and where check is a supply, the smaller butterfly lobe there."""
    kit, sizes, corner, folder, check = task
    run = benches.schematic(kit, sizes, corner.process, corner.temp, folder, supply=corner.vdd)
    snm = min(benches.butterfly(run))
    _, write = worst(benches.write_margins_dc(run), "min")
    figures = {"hold_snm": 1000 * snm, "write_margin": 1000 * write}
    if check:
        figures["retention_mv"] = 1000 * min(benches.butterfly(run, supply=check))
    return figures


def retains(table, corners):
    """Both values are held (the smaller lobe is open) at the check supply at every corner."""
    for corner in corners:
        value = table.get(corner, {}).get("retention_mv")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"retention at {corner}: {value!r} is not a number")
    return all(table[corner]["retention_mv"] > 0 for corner in corners)


def drv_job(task):
    kit, sizes, corner, folder = task
    return benches.drv(benches.schematic(kit, sizes, corner.process, corner.temp, folder, supply=corner.vdd))


def ratio_job(task):
    kit, sizes, corner, folder = task
    read = benches.read(benches.schematic(kit, sizes, corner.process, corner.temp, folder, supply=corner.vdd))
    return {"ion_ua": read["ion_ua"], "current_ratio": read["current_ratio"]}


def extract_job(task):
    kit, sizes, timing, folder, cells = task
    return extract(kit, sizes, timing, folder, cells)


def settle_job(task):
    """Write settle on an extracted tile; a write that does not settle in the bench's window is inf."""
    kit, path, corner, timing, folder, *seed = task
    try:
        run = netlist_run(kit, path, corner, timing, folder, *seed)
        return {"settle_ns": dynamic.write_settle(run)["time_ns"]}
    except MeasureError:
        return {"settle_ns": math.inf}


def column_job(task):
    """Precharge and read figures of an extracted column; a precharge that does not end is inf."""
    kit, path, corner, timing, folder, wanted, *seed = task
    run = netlist_run(kit, path, corner, timing, folder, *seed)
    figures = {}
    if "precharge" in wanted:
        try:
            figures["precharge_ns"] = dynamic.precharge(run)["time_ns"]
        except MeasureError:
            figures["precharge_ns"] = math.inf
    if "read" in wanted:
        found = dynamic.read_charge_time(run)
        figures.update(read_ns=found["time_ns"], rbl_cap_ff=found["cap_ff"], read_ua=found["current_ua"])
    return figures


def parallel(function, tasks, jobs):
    if jobs == 1:
        return [function(task) for task in tasks]
    with multiprocessing.Pool(jobs) as pool:
        return pool.map(function, tasks, chunksize=1)


# sizing of one kit

@dataclass
class Result:
    kit: object
    spec: Spec
    timing: Timing
    run: str
    command: str
    date: str
    jobs: int
    devices: dict
    tables: dict
    areas: dict
    outlines: dict
    settled: dict
    chosen: str
    sizes: Sizes
    final: dict
    ladders: dict = field(default_factory=dict)
    rounds: list = field(default_factory=list)
    draws: dict = field(default_factory=dict)
    final_draws: dict = field(default_factory=dict)
    seconds: float = 0.0
    decks: int = 0


class ColumnSearch:
    """Precharge and read-stack searches on extracted columns, with one extraction per size and
    one simulation per size, corner and seed."""

    def __init__(self, kit, spec, timing, folder, jobs, log):
        self.kit, self.spec, self.timing, self.folder, self.jobs, self.log = kit, spec, timing, folder, jobs, log
        self.paths = {}
        self.found = {}
        self.count = 0
        self.stage = ""

    def key(self, sizes):
        return tuple((role, size) for role, size in sorted(sizes.devices.items()))

    def netlists(self, many):
        fresh = []
        for sizes in many:
            if self.key(sizes) not in self.paths and all(self.key(sizes) != self.key(s) for s in fresh):
                fresh.append(sizes)
        tasks = []
        for sizes in fresh:
            self.count += 1
            tasks.append((self.kit, sizes, self.timing, self.folder / f"column{self.count}", [COLUMN]))
        for sizes, paths in zip(fresh, parallel(extract_job, tasks, self.jobs)):
            self.paths[self.key(sizes)] = paths[COLUMN]
        return [self.paths[self.key(sizes)] for sizes in many]

    def measure(self, pairs, wanted):
        """Figures of (sizes, corner) pairs, each sizes extracted once; wanted is precharge or read."""
        keys = [(self.key(sizes), corner.name, wanted, 0) for sizes, corner in pairs]
        missing = list(dict((key, pair) for key, pair in zip(keys, pairs) if key not in self.found).items())
        self.run_missing([(key, sizes, corner, 0) for key, (sizes, corner) in missing], wanted)
        return [self.found[key] for key in keys]

    def run_missing(self, entries, wanted):
        """Simulate (key, sizes, corner, seed) entries in parallel, each in a folder of its own."""
        paths = self.netlists([sizes for _, sizes, _, _ in entries])
        tasks = []
        for path, (_, _, corner, seed) in zip(paths, entries):
            folder = path.parent.parent.parent / wanted / (corner.name + (f"_seed{seed}" if seed else ""))
            tasks.append((self.kit, path, corner, self.timing, folder, (wanted,), seed))
        for (key, *_), figures in zip(entries, parallel(column_job, tasks, self.jobs)):
            self.found[key] = figures

    def draw(self, sizes, wanted, figure):
        """The figure over the fixed seeds at the corner where it is slowest without mismatch."""
        corners = self.spec.corners
        found = self.measure([(sizes, c) for c in corners], wanted)
        name, nominal = slowest({c.name: f[figure] for c, f in zip(corners, found)})
        corner = next(c for c in corners if c.name == name)
        keys = {seed: (self.key(sizes), name, wanted, seed) for seed in SEEDS}
        self.run_missing([(key, sizes, corner, seed) for seed, key in keys.items() if key not in self.found], wanted)
        return spread(name, nominal, {seed: self.found[key][figure] for seed, key in keys.items()}, READ_SIGMAS)

    def smallest(self, options, sizes_of, wanted, figure, target, label, ladder):
        """Smallest option that keeps figure at target or below at every corner."""
        corners = self.spec.corners
        widest = sizes_of(options[-1])
        values = {c.name: f[figure] for c, f in zip(corners, self.measure([(widest, c) for c in corners], wanted))}
        corner_name, worst_value = slowest(values)
        ladder[(self.stage, options[-1], corner_name)] = worst_value
        if worst_value > target:
            raise MeasureError(f"{label}: {worst_value:.2f} ns at {corner_name} with the largest option "
                               f"{options[-1]}, above the {target:g} ns target")
        by_name = {c.name: c for c in corners}
        floor = 0
        for _ in range(len(corners)):
            corner = by_name[corner_name]
            self.log(f"{self.kit.name}: {label} searched at {corner.name}")

            def test(batch):
                found = self.measure([(sizes_of(option), corner) for option in batch], wanted)
                ladder.update(((self.stage, option, corner.name), f[figure]) for option, f in zip(batch, found))
                return [f[figure] <= target for f in found]

            pick = smallest_passing(options[floor:], test, self.jobs)
            found = self.measure([(sizes_of(pick), c) for c in corners], wanted)
            values = {c.name: f[figure] for c, f in zip(corners, found)}
            corner_name, worst_value = slowest(values)
            if worst_value <= target:
                return pick
            floor = options.index(pick) + 1
        raise MeasureError(f"{label}: the search moved between corners without settling")

    def read_stack(self, sized, widths, ladders):
        """RDG and RDA of the least gate area, which loads QB, among the read lengths whose
        narrowest width that meets READ_TARGET_NS at every corner, widened where needed, keeps
        the draw within READ_MISMATCH_NS."""
        kit = self.kit
        picks = {}
        for length, options in widths.items():
            label = f"read stack of {um(length)} um"

            def sizes_of(option, length=length):
                return with_roles(sized, rdg=read_size(kit, option[1], length), rda=read_size(kit, option[1], length))

            choices = [(length, w) for w in options]
            try:
                pick = self.smallest(choices, sizes_of, "read", "read_ns", READ_TARGET_NS, label,
                                     ladders.setdefault("read", {}))
            except MeasureError as err:
                self.log(f"{kit.name}: {err}")
                continue
            # every DRAW_STEP_NM from the pick, since each test is a whole draw
            step = max(1, DRAW_STEP_NM // max(READ_STEP_NM, kit.size_grid_nm))
            rest = choices[choices.index(pick)::step]
            rest += [choices[-1]] if rest[-1] != choices[-1] else []
            draws = ladders.setdefault("read_draw", {})

            def test(batch):
                found = [self.draw(sizes_of(option), "read", "read_ns") for option in batch]
                draws.update(((self.stage,) + option, d) for option, d in zip(batch, found))
                return [d.within(READ_MISMATCH_NS) for d in found]

            self.log(f"{kit.name}: {label} drawn over {len(SEEDS)} seeds")
            if not test([rest[-1]])[0]:
                self.log(f"{kit.name}: {label}: the widest keeps no draw within {READ_MISMATCH_NS:g} ns")
                continue
            picks[length] = smallest_passing(rest, test, 1)[1]
        if not picks:
            raise MeasureError(f"{kit.name}: no read stack length of the search meets {READ_TARGET_NS:g} ns "
                               f"and keeps its draw within {READ_MISMATCH_NS:g} ns")
        length, width = least_gate_area(picks)
        return read_size(kit, width, length)

    def size(self, sizes, search, ladders):
        """Precharge and read stack for the core of sizes, searched in turn until neither moves."""
        kit, timing = self.kit, self.timing
        options = [option for option in precharge_options(search)
                   if drawable(kit, with_roles(sizes, pre=pre_size(kit, option))) is None]
        widths = {length: [w for w in read_widths(kit, search)
                           if drawable(kit, with_roles(sizes, rdg=read_size(kit, w, length),
                                                       rda=read_size(kit, w, length))) is None]
                  for length in search["read_l"]}
        widths = {length: found for length, found in widths.items() if found}
        if not options or not widths:
            raise MeasureError(f"{kit.name}: no precharge or read stack of the search can be drawn")
        for _ in range(ROUNDS):
            pre = self.smallest(options, lambda option: with_roles(sizes, pre=pre_size(kit, option)), "precharge",
                                "precharge_ns", PRECHARGE_SHARE * timing.precharge_min_ns, "precharge",
                                ladders.setdefault("precharge", {}))
            sized = with_roles(sizes, pre=pre_size(kit, pre))
            read = self.read_stack(sized, widths, ladders)
            found = with_roles(sized, rdg=read, rda=read)
            if found.devices == sizes.devices:
                return found
            sizes = found
        raise MeasureError(f"precharge and read stack still moved after {ROUNDS} rounds")


def settle_tiles(kit, timing, group, grid, corners, folder, jobs):
    """Write settle of each candidate of group on its own extracted tile, by corner, and the
    paths of the tiles."""
    tasks = [(kit, grid[name], timing, folder / name / "cell", [TILE]) for name in group]
    paths = dict(zip(group, (found[TILE] for found in parallel(extract_job, tasks, jobs))))
    tasks = [(kit, paths[name], corner, timing, folder / name / corner.name) for name in group for corner in corners]
    found = iter(parallel(settle_job, tasks, jobs))
    return {name: {corner.name: next(found)["settle_ns"] for corner in corners} for name in group}, paths


def settle_draws(kit, timing, settled, paths, corners, folder, jobs):
    """Write settle of each tile of paths over the fixed seeds, at its slowest corner in settled."""
    by_name = {c.name: c for c in corners}
    slowest_of = {name: slowest(settled[name]) for name in paths}
    tasks = [(kit, path, by_name[slowest_of[name][0]], timing, folder / name / f"{slowest_of[name][0]}_seed{seed}",
              seed) for name, path in paths.items() for seed in SEEDS]
    found = iter(parallel(settle_job, tasks, jobs))
    return {name: spread(*slowest_of[name], {seed: next(found)["settle_ns"] for seed in SEEDS}) for name in paths}


def core_tables(kit, spec, grid, folder, jobs):
    """Hold SNM and write margin of every candidate of grid at every corner, and where the
    corner is one of the DRV row's, the smaller lobe at DRV_SHARE of its limit."""
    limit, drv_corners = spec.drv
    check = DRV_SHARE * limit
    tasks = [(kit, sizes, c, folder / "core" / name / c.name, check if c.name in drv_corners else None)
             for name, sizes in grid.items() for c in spec.corners]
    figures = iter(parallel(core_job, tasks, jobs))
    return {name: {c.name: next(figures) for c in spec.corners} for name in grid}


def core_stage(kit, spec, timing, grid, tables, folder, jobs, log):
    """The 6T core: the least bitcell area among candidates that keep CORE_FLOOR on the DC rows
    at every corner, settle within SETTLE_SHARE of the write-to-read time at every corner, and
    within the write-to-read time at the mean plus SIGMAS standard deviations of a draw at the
    slowest corner. The candidates of grid carry the read stack whose gate loads QB."""
    limit, drv_corners = spec.drv
    outlines = {name: bitcell_outline(kit, sizes) for name, sizes in grid.items()}
    areas = {name: w * h / 1e6 for name, (w, h) in outlines.items()}
    settled, draws = {}, {}
    target = SETTLE_SHARE * timing.write_to_read_ns
    holding = {name: table for name, table in tables.items() if retains(table, drv_corners)}
    if not holding:
        raise MeasureError(f"no core candidate holds both values at {DRV_SHARE * limit:g} V at every corner of "
                           f"the DRV row")
    for group in area_groups(holding, spec.limits, areas, CORE_FLOOR):
        log(f"{kit.name}: write settle of {', '.join(group)}")
        found, paths = settle_tiles(kit, timing, group, grid, spec.corners, folder, jobs)
        settled.update(found)
        timely = {name: paths[name] for name in group if slowest(found[name])[1] <= target}
        if timely:
            log(f"{kit.name}: write settle of {', '.join(timely)} drawn over {len(SEEDS)} seeds")
        draws.update(settle_draws(kit, timing, found, timely, spec.corners, folder, jobs))
        meeting = [name for name in timely if draws[name].within(timing.write_to_read_ns)]
        if meeting:
            return meeting[0], areas, outlines, settled, draws
    raise MeasureError(f"no core candidate settles within {target:g} ns at every corner and within "
                       f"{timing.write_to_read_ns:g} ns at {SIGMAS} sigma of its draw")


def size_kit(kit, out, jobs, command, log, label=None):
    spec = load_spec(kit)
    timing = TIMING[kit.name]
    search = SEARCH[kit.name]
    check_search(kit, search)
    folder = Path(out).resolve() / kit.name
    shutil.rmtree(folder, ignore_errors=True)
    started = time.monotonic()
    date = datetime.date.today().isoformat()
    run = f"sizing-{kit.name}-{label or date}"

    # single devices
    log(f"{kit.name}: single devices at {len(spec.corners)} corners")
    tasks = [(kit, c, 1000, folder / "devices" / c.name) for c in spec.corners]
    devices = dict(zip((c.name for c in spec.corners), parallel(device_job, tasks, jobs)))

    # Precharge and read stack for the present core, then the core, then both again for it.
    # The read stack's gate loads QB, so the core is chosen again with a read stack that moved,
    # until neither moves.
    start = load_sizes(default_sizes_file(kit.name), kit)
    columns = ColumnSearch(kit, spec, timing, folder / "column", jobs, log)
    ladders = {}
    columns.stage = "present core"
    sizes = columns.size(start, search, ladders)
    rounds = [("present core", sizes)]
    grid = candidates(kit, search, sizes)
    log(f"{kit.name}: {len(grid)} core candidates at {len(spec.corners)} corners")
    tables = core_tables(kit, spec, grid, folder, jobs)
    for round_number in range(1, ROUNDS + 1):
        grid = candidates(kit, search, sizes)
        chosen, areas, outlines, settled, draws = core_stage(kit, spec, timing, grid, tables,
                                                             folder / f"settle{round_number}", jobs, log)
        log(f"{kit.name}: chose core {chosen}")
        columns.stage = f"core {chosen}, round {round_number}"
        found = columns.size(grid[chosen], search, ladders)
        rounds.append((columns.stage, found))
        if all(found[role] == sizes[role] for role in ("rdg", "rda", "pre")):
            sizes = found
            break
        sizes = found
    else:
        raise MeasureError(f"{kit.name}: the core and the read stack still moved after {ROUNDS} rounds")

    # every figure of the final sizes on their own extracted tile and column
    log(f"{kit.name}: final sizes at every corner")
    paths = extract(kit, sizes, timing, folder / "final" / "cells", [TILE, COLUMN])
    tasks = [(kit, paths[COLUMN], c, timing, folder / "final" / "column" / c.name, ("precharge", "read"))
             for c in spec.corners]
    column = dict(zip((c.name for c in spec.corners), parallel(column_job, tasks, jobs)))
    tasks = [(kit, paths[TILE], c, timing, folder / "final" / "tile" / c.name) for c in spec.corners]
    tile = dict(zip((c.name for c in spec.corners), parallel(settle_job, tasks, jobs)))
    core = with_roles(grid[chosen], rdg=sizes["rdg"], rda=sizes["rda"], pre=sizes["pre"])
    tasks = [(kit, core, c, folder / "final" / "ratio" / c.name) for c in spec.corners]
    ratio = dict(zip((c.name for c in spec.corners), parallel(ratio_job, tasks, jobs)))
    drv_corners = [c for c in spec.corners if c.name in spec.drv[1]]
    tasks = [(kit, core, c, folder / "final" / "drv" / c.name) for c in drv_corners]
    drv = dict(zip((c.name for c in drv_corners), parallel(drv_job, tasks, jobs)))
    final = {c.name: {**tables[chosen][c.name], **column[c.name], **tile[c.name], **ratio[c.name],
                      **drv.get(c.name, {})} for c in spec.corners}

    # the read and the write settle of the final sizes over the fixed seeds at their slowest corners
    log(f"{kit.name}: final sizes drawn over {len(SEEDS)} seeds")
    by_name = {c.name: c for c in spec.corners}
    read_corner, read_nominal = slowest({name: f["read_ns"] for name, f in final.items()})
    tasks = [(kit, paths[COLUMN], by_name[read_corner], timing, folder / "final" / "column" / f"{read_corner}_seed{seed}",
              ("read",), seed) for seed in SEEDS]
    found = parallel(column_job, tasks, jobs)
    final_draws = {"read": spread(read_corner, read_nominal, {s: f["read_ns"] for s, f in zip(SEEDS, found)},
                                  READ_SIGMAS)}
    final_draws["settle"] = settle_draws(kit, timing, {TILE: {name: f["settle_ns"] for name, f in final.items()}},
                                         {TILE: paths[TILE]}, spec.corners, folder / "final" / "draw", jobs)[TILE]
    check_final(kit, spec, timing, final, final_draws)

    sizes = Sizes(str(default_sizes_file(kit.name)), sizes.devices)
    result = Result(kit=kit, spec=spec, timing=timing, run=run, command=command, date=date,
                    jobs=jobs, devices=devices, tables=tables, areas=areas, outlines=outlines, settled=settled,
                    chosen=chosen, sizes=sizes, final=final, ladders=ladders, rounds=rounds, draws=draws,
                    final_draws=final_draws)
    result.seconds = time.monotonic() - started
    result.decks = sum(1 for _ in folder.rglob("*.sp"))
    return result


def check_final(kit, spec, timing, final, draws):
    """The final sizes meet the timing rules and the read target at every corner, and the read
    and write settle targets at the high end and the slowest seed of their draws."""
    bounds = (("settle_ns", timing.write_to_read_ns, "write settle"),
              ("precharge_ns", timing.precharge_min_ns, "precharge"),
              ("read_ns", READ_TARGET_NS, "read C dV / I"))
    for figure, bound, label in bounds:
        corner, value = slowest({name: f[figure] for name, f in final.items()})
        if value > bound:
            raise MeasureError(f"{kit.name}: the final sizes give a {label} of {value:.2f} ns at {corner}, "
                               f"above {bound:g} ns")
    for row, (minimum, corners) in spec.limits.items():
        corner, value = worst({name: final[name][row] for name in corners}, "min")
        if value < minimum:
            raise MeasureError(f"{kit.name}: the final sizes give {row} {value:.1f} at {corner}, below {minimum:g}")
    limit, corners = spec.drv
    corner, value = worst({name: final[name]["drv_v"] for name in corners}, "max")
    if value > limit:
        raise MeasureError(f"{kit.name}: the final sizes give a DRV of {value:.3f} V at {corner}, above {limit:g} V")
    for name, bound in (("read", READ_MISMATCH_NS), ("settle", timing.write_to_read_ns)):
        draw = draws[name]
        if not draw.within(bound):
            raise MeasureError(f"{kit.name}: the final sizes give a {name} of {draw.high:.2f} ns at {draw.sigmas:g} sigma "
                               f"of the draw at {draw.corner} and {draw.worst:.2f} ns at seed {draw.seed}, "
                               f"against {bound:g} ns")


# outputs

def corner_text(corner):
    return f"{corner.process}, {corner.temp:g} C"


def designs_text(result):
    margins = relative_margins(result.final, result.spec.limits)
    by_name = {c.name: c for c in result.spec.corners}
    hold_corner, hold, _ = margins["hold_snm"]
    write_corner, write, _ = margins["write_margin"]
    comments = (f"Generated by frieze_tile/sizing.py in run {result.run} with",
                f"  {result.command}",
                f"On the schematic the worst hold SNM is {hold:.0f} mV ({corner_text(by_name[hold_corner])}) and the "
                f"worst write margin",
                f"{write:.0f} mV ({corner_text(by_name[write_corner])}). The bitcell sizing report gives every "
                f"corner and the timing",
                "figures on the extracted tile and column.")
    return sizes_text(result.kit.name, result.sizes, result.timing, comments)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def ns(value):
    return "not reached" if math.isinf(value) else f"{value:.2f}"


def kit_section(result):
    kit, spec, timing = result.kit, result.spec, result.timing
    corners = {c.name: c for c in spec.corners}
    minutes = result.seconds / 60
    hold_min, write_min = spec.limits["hold_snm"][0], spec.limits["write_margin"][0]
    final = relative_margins(result.final, spec.limits)
    ratio_corner, ratio = worst({name: f["current_ratio"] for name, f in result.final.items()}, "min")
    parts = [f"## {kit.name}"]

    parts.append(table(("run", "command", "date", "jobs", "ngspice runs", "wall time"), [
        (result.run, f"`{result.command}`", result.date, result.jobs, result.decks, f"{minutes:.1f} min")]))
    parts.append(f"Every figure in this section is from run {result.run}. The chosen sizes and the timing "
                 f"rules are written to the kit's designs file.")

    parts.append(table(("rule", "value (ns)", "meaning"), [
        (name, f"{getattr(timing, name):g}", TIMING_ABOUT[name]) for name in TIMING_NAMES]))

    sizes = result.sizes
    rows = [(role.upper(), um(sizes[role].w), um(sizes[role].l), "")
            for role in ("pu", "pd", "ax", "rdg", "rda")]
    rows.append(("PRE", um(sizes["pre"].w), um(sizes["pre"].l), f"{sizes['pre'].fingers} fingers, "
                 f"{kit.mos['pre'].model}"))
    width, height = result.outlines[result.chosen]
    parts.append(table(("device", "W (um)", "L (um)", "note"), rows))
    parts.append(f"The bitcell of the chosen core measures {width / 1000:g} um by {height / 1000:g} um "
                 f"({result.areas[result.chosen]:.2f} um2) with the final read stack. "
                 f"A PRE finger width is that of one finger of the precharge pfet.")

    summary = [
        ("hold SNM", f"{final['hold_snm'][1]:.1f} mV", corner_text(corners[final["hold_snm"][0]]),
         f"{hold_min:g} mV or more", "schematic"),
        ("write margin", f"{final['write_margin'][1]:.1f} mV", corner_text(corners[final["write_margin"][0]]),
         f"{write_min:g} mV or more", "schematic"),
        ("read current ratio", f"{ratio:.3g}", corner_text(corners[ratio_corner]), f"{spec.ratio:g} or more",
         "schematic"),
    ]
    drv_corner, drv = worst({name: result.final[name]["drv_v"] for name in spec.drv[1]}, "max")
    summary.append(("DRV", f"{drv:.3f} V", corner_text(corners[drv_corner]), f"{spec.drv[0]:g} V or less",
                    "schematic"))
    for figure, label, bound, where in (("settle_ns", "write settle", timing.write_to_read_ns, "extracted tile"),
                                        ("precharge_ns", "precharge", timing.precharge_min_ns, "extracted column"),
                                        ("read_ns", "read, C dV / I", READ_TARGET_NS, "extracted column")):
        corner, value = slowest({name: f[figure] for name, f in result.final.items()})
        summary.append((label, f"{ns(value)} ns", corner_text(corners[corner]), f"{bound:g} ns or less", where))
    for name, label, bound, where in (("read", "read, C dV / I", READ_MISMATCH_NS, "extracted column"),
                                      ("settle", "write settle", timing.write_to_read_ns, "extracted tile")):
        draw = result.final_draws[name]
        if draw.sigmas != 3:
            summary.append((f"{label}, mean + 3 sigma of {draw.samples} seeds", f"{ns(draw.three)} ns",
                            corner_text(corners[draw.corner]), "", where))
        summary.append((f"{label}, mean + {draw.sigmas:g} sigma of {draw.samples} seeds", f"{ns(draw.high)} ns",
                        corner_text(corners[draw.corner]), f"{bound:g} ns or less", where))
        summary.append((f"{label}, slowest of {draw.samples} seeds", f"{ns(draw.worst)} ns (seed {draw.seed})",
                        corner_text(corners[draw.corner]), f"{bound:g} ns or less", where))
    parts.append("The worst corner of each figure of the final sizes:")
    parts.append(table(("figure", "worst", "corner", "target", "netlist"), summary))

    rows = [(label, corner_text(corners[d.corner]), ns(d.nominal), ns(d.mean), ns(d.sigma), ns(d.three),
             f"{ns(d.high)} ({d.sigmas:g} sigma)", f"{ns(d.worst)} (seed {d.seed})")
            for label, d in (("read, C dV / I", result.final_draws["read"]),
                             ("write settle", result.final_draws["settle"]))]
    parts.append(f"The read and the write settle of the final sizes under mismatch, at the corner where each is "
                 f"slowest without it, over the seeds {SEEDS[0]} to {SEEDS[-1]} of the kit's mismatch models on the "
                 f"same extracted netlists. The seeds are those of the crossings study.")
    parts.append(table(("figure", "corner", "without mismatch (ns)", "mean (ns)", "sigma (ns)",
                        "mean + 3 sigma (ns)", "criterion (ns)", "slowest seed (ns)"), rows))

    rows = []
    for name, corner in corners.items():
        f = result.final[name]
        drv = f"{f['drv_v']:.3f}" if "drv_v" in f else ""
        rows.append((corner_text(corner), f"{f['hold_snm']:.1f}", f"{f['write_margin']:.1f}", drv,
                     ns(f["settle_ns"]), ns(f["precharge_ns"]), f"{f['read_ns']:.2f}", f"{f['rbl_cap_ff']:.1f}",
                     f"{f['read_ua']:.2f}", f"{f['current_ratio']:.3g}"))
    parts.append(
        f"Figures of the final sizes at every corner, at {spec.corners[0].vdd:g} V. Hold SNM, write margin, "
        f"the read current ratio and DRV (at the corners of its row, bisected to 5 mV) are DC figures of the "
        f"schematic. The write settle is the time from WWL "
        f"falling until both storage nodes are within 10% of their rails, worse of writing 0 and 1, on the "
        f"extracted sram8t_tile with the design's write pulse and edge. The precharge time runs from PRE_N "
        f"falling with RBL at 0 V until RBL is within 10 mV of the supply, and the read time is the integral "
        f"of C dV / I from the supply down to 50 mV, with I the DC current into RBL with RWL of row 0 at the "
        f"supply and C the small-signal capacitance of RBL, both on the extracted sram8t_col16. RBL C and the "
        f"read current are taken at the supply.")
    parts.append(table(("corner", "hold SNM (mV)", "write margin (mV)", "DRV (V)", "write settle (ns)",
                        "precharge (ns)", "read C dV / I (ns)", "RBL C (fF)", "read current (uA)",
                        "read current ratio"), rows))

    rows = []
    for name, corner in corners.items():
        d = result.devices[name]
        rows.append((corner_text(corner), f"{1e6 * d['nfet_on']:.1f}", f"{1e6 * d['pfet_on']:.1f}",
                     f"{1e12 * d['nfet_off']:.3g}", f"{1e12 * d['pfet_off']:.3g}", f"{1e15 * d['drain_cap']:.3f}"))
    length = um(kit.mos["nfet"].min_l_nm)
    parts.append(f"Single devices of W/L = 1 um / {length} um: on current at |Vgs| = |Vds| = "
                 f"{spec.corners[0].vdd:g} V, off current at Vgs = 0, and the capacitance of a 1 um drain "
                 f"with gate, source and body at ground.")
    parts.append(table(("corner", "nfet on (uA)", "pfet on (uA)", "nfet off (pA/um)", "pfet off (pA/um)",
                        "drain C (fF/um)"), rows))

    scores = {name: score(t, spec.limits) for name, t in result.tables.items()}
    ranked = sorted(result.tables, key=lambda name: (name not in result.settled, result.areas[name], -scores[name]))
    rows = []
    for name in ranked[:max(12, len(result.settled))]:
        m = relative_margins(result.tables[name], spec.limits)
        core = name.replace("pu", "").replace("_pd", " ").replace("_ax", " ").replace("x", " ").split()
        settle = "" if name not in result.settled else ns(slowest(result.settled[name])[1])
        drawn = "" if name not in result.draws else f"{ns(result.draws[name].high)}, {ns(result.draws[name].worst)}"
        holds = "yes" if retains(result.tables[name], spec.drv[1]) else "no"
        rows.append((um(int(core[0])), um(int(core[1])), um(int(core[2])), um(int(core[3])),
                     f"{result.areas[name]:.2f}", f"{m['hold_snm'][1]:.1f} ({corner_text(corners[m['hold_snm'][0]])})",
                     f"{m['write_margin'][1]:.1f} ({corner_text(corners[m['write_margin'][0]])})",
                     f"{scores[name]:.3f}", holds, settle, drawn, "chosen" if name == result.chosen else ""))
    parts.append(f"Core candidates of the {len(result.tables)} in the grid: those whose write settle was "
                 f"simulated first, then the others by area. Area is the bitcell outline with the read stack "
                 f"and precharge of the final sizes. Settle is the worst corner on the candidate's own "
                 f"extracted tile, against {SETTLE_SHARE * timing.write_to_read_ns:g} ns. Where it meets that, the "
                 f"settle at its worst corner is drawn over {len(SEEDS)} seeds, and the mean plus {SIGMAS} standard "
                 f"deviations and the slowest seed are given against {timing.write_to_read_ns:g} ns.")
    parts.append(table(("PU W (um)", "PU L (um)", "PD W (um)", "AX W (um)", "bitcell (um2)", "hold SNM (mV)",
                        "write margin (mV)", "score", f"holds at {DRV_SHARE * spec.drv[0]:g} V", "settle (ns)",
                        f"settle, mean + {SIGMAS} sigma and slowest seed (ns)", ""), rows))

    pre_target = PRECHARGE_SHARE * timing.precharge_min_ns
    order = {stage: k for k, (stage, _) in enumerate(result.rounds)}
    entries = sorted(result.ladders.get("precharge", {}).items(), key=lambda e: (order[e[0][0]], e[0][1], e[0][2]))
    rows = [(stage, f"{fingers} x {um(width)}", um(fingers * width), corner_text(corners[name]), ns(t),
             "yes" if t <= pre_target else "no") for (stage, (fingers, width), name), t in entries]
    parts.append(f"Precharge pfets tried on their own extracted column, against {pre_target:g} ns, for the "
                 f"present core and for the core chosen in each round:")
    parts.append(table(("core", "fingers x W (um)", "total W (um)", "corner", "precharge (ns)", "meets"), rows))
    entries = sorted(result.ladders.get("read", {}).items(), key=lambda e: (order[e[0][0]], e[0][1], e[0][2]))
    rows = [(stage, um(length), um(w), corner_text(corners[name]), ns(t), "yes" if t <= READ_TARGET_NS else "no")
            for (stage, (length, w), name), t in entries]
    parts.append(f"Sizes of RDG and RDA tried on their own extracted column, against {READ_TARGET_NS:g} ns:")
    parts.append(table(("core", "L (um)", "W (um)", "corner", "read C dV / I (ns)", "meets"), rows))
    entries = sorted(result.ladders.get("read_draw", {}).items(), key=lambda e: (order[e[0][0]], e[0][1], e[0][2]))
    rows = [(stage, um(length), um(w), corner_text(corners[d.corner]), ns(d.nominal), ns(d.mean), ns(d.sigma),
             ns(d.three), ns(d.high), f"{ns(d.worst)} ({d.seed})", "yes" if d.within(READ_MISMATCH_NS) else "no")
            for (stage, length, w), d in entries]
    parts.append(f"Read stacks that meet {READ_TARGET_NS:g} ns at every corner, drawn over {len(SEEDS)} seeds at their "
                 f"slowest corner, against {READ_MISMATCH_NS:g} ns at the mean plus {READ_SIGMAS} standard deviations and "
                 f"at the slowest seed. Of "
                 f"the lengths that meet both, the one whose narrowest passing width gives RDG the least gate "
                 f"area is chosen, because RDG's gate loads QB and slows the write settle.")
    parts.append(table(("core", "L (um)", "W (um)", "corner", "without mismatch (ns)", "mean (ns)", "sigma (ns)",
                        "mean + 3 sigma (ns)", f"mean + {READ_SIGMAS} sigma (ns)", "slowest seed (ns)", "meets"), rows))
    return "\n\n".join(parts) + "\n"


def report_head():
    rows = []
    for name, search in SEARCH.items():
        rows.append((name, ", ".join(um(v) for v in search["pu_w"]), ", ".join(um(v) for v in search["pu_l"]),
                     ", ".join(um(v) for v in search["pd_w"]), ", ".join(um(v) for v in search["ax_w"]),
                     f"{um(search['read_w'][0])} to {um(search['read_w'][1])}",
                     ", ".join(um(v) for v in search["read_l"]),
                     f"{', '.join(str(n) for n in search['pre_fingers'])} of {', '.join(um(v) for v in search['pre_w'])}"))
    return f"""# Bitcell sizing

The sizes of the 8T bitcell, its precharge pfet and the design's timing rules are set by
frieze_tile/sizing.py from simulations at every corner of the specification, at the
specification's supply. DC figures come from the schematic of sram8t_tile. Every figure in
time comes from a netlist that `signoff extract` made from a layout built with the candidate
sizes, so that the wiring, the junctions of every drain on RBL and the precharge drain are
counted. The choice depends only on the locked limits file and the timing rules, so the same
command gives the same sizes.

## Timing rules

The rules are fixed per kit in frieze_tile/sizing.py and written to the designs file, from
which the benches, the models and the documents read them. Every input ramps linearly from
rail to rail in the edge time, and times are taken where signals cross half the supply. A read
ends with the sample of RBL, at the latest the read access limit after RWL rises. The sizes
meet the rules with margin: the write settle on the extracted tile within {SETTLE_SHARE:.0%} of
the write-to-read time and the precharge on the extracted column within {PRECHARGE_SHARE:.0%} of the
least PRE_N low time, at every corner.

## Precharge and read stack

The precharge pfet and the read stack are sized on sram8t_col16. The precharge time is that of
the precharge bench: every row is written with Q = 0 through the ports, RBL is held at 0 V
through its port, and PRE_N falls with the design's edge. The read time is the integral of
C dV / I from the supply to the 50 mV criterion, with I(V) from a DC sweep of RBL with RWL of
row 0 (the row farthest from the precharge) at the supply and the other rows storing 1, and
C(V) from small-signal analyses of RBL at the same bias, so that the wire, all 18 read-stack
drains on RBL and the precharge drain are in it. The read stack aims at {READ_TARGET_NS:g} ns at its
slowest corner, below the 5 ns read access limit, because the access testbench adds the RWL
edge and the other neighbour pattern.

Mismatch is part of the choice. A read stack that meets {READ_TARGET_NS:g} ns at every corner is also
simulated at its slowest corner with the kit's mismatch models at the fixed seeds {SEEDS[0]} to {SEEDS[-1]},
the seeds of the crossings study. The mean plus {READ_SIGMAS} standard deviations of its read time
must stay within {READ_MISMATCH_NS:g} ns, and so must its slowest seed, because a time that goes as
the inverse of a current falling steeply with a threshold has a long tail. Four standard
deviations are asked of the read, because a 32x32 macro holds 1024 read stacks and three cover
only about one in 740. Where the draw misses, the width is searched upwards in steps of
{DRAW_STEP_NM} nm with the draw as the test. This is done at every length of the search, and the
length whose passing width gives RDG the least gate area is chosen, because the gate of RDG
loads QB and slows the write settle. The report gives the mean plus three standard deviations
of every draw as well.

Each option is first simulated at its largest size at every corner, then the slowest corner
is searched in batches, and the size found is checked at every corner again. The precharge is
sized with the present read stack and the read stack with the precharge found, in turn until
neither moves. On sky130A the precharge pfet is the kit's low-threshold pfet: at the cold
corner with the slow pfet, the standard pfet at 0.9 V could not restore RBL within 5 ns at any
width, because its own drain capacitance grows with it.

## 6T core

Every candidate of a small grid of sizes is simulated at every corner. Hold SNM is the smaller
lobe of the hold butterfly (the hold testbench's own deck), and write margin is the worse of
writing 0 and 1 from a DC sweep of WWL (the second method of the write testbench). The relative
margin of a row is its worst-corner value less the limit, over the limit. A candidate must also
hold both values at {DRV_SHARE:.0%} of the DRV limit, both lobes of its butterfly open, at the corners of
the DRV row. Candidates that do and keep a relative margin of {CORE_FLOOR:g} on both rows are taken in
order of bitcell area, the outline of the bitcell drawn with their sizes. Their write settle is simulated on their own extracted
tile. A candidate that settles in time at every corner is then drawn over the same seeds at its
slowest corner, and the first whose mean plus {SIGMAS} standard deviations and slowest seed stay
within the write-to-read time is chosen. Candidates within {TIE:.0%} of the same area are ties, and the one
with the larger margin is tried first.
The precharge and read stack are then sized again for the chosen core. Where the read stack
moves, the core is chosen again with it, because the gate of RDG loads QB, until neither
moves.

{table(("kit", "PU W (um)", "PU L (um)", "PD W (um)", "AX W (um)", "RDG and RDA W (um)", "RDG and RDA L (um)",
        "PRE fingers of W (um)"), rows)}

Every size lies on the kit's sizing grid, and every length not listed is the minimum of its
device. The read stack widths are walked in steps of {READ_STEP_NM} nm.
"""


def write_report(path, results):
    """Rewrite the report with fresh sections for the kits in results, keeping the others."""
    path = Path(path)
    kept = {}
    if path.is_file():
        text = path.read_text()
        for name in KITS:
            marker = f"\n## {name}\n"
            start = text.find(marker)
            if start < 0:
                continue
            ends = [text.find(f"\n## {other}\n", start + 1) for other in KITS if other != name]
            ends = [end for end in ends if end > start]
            kept[name] = text[start + 1:min(ends) if ends else len(text)].rstrip("\n") + "\n"
    sections = []
    for name in KITS:
        if name in results:
            sections.append(kit_section(results[name]))
        elif name in kept:
            sections.append(kept[name])
        else:
            sections.append(f"## {name}\n\nNo sizing run has been recorded for this kit.\n")
    text = report_head() + "\n" + "\n".join(sections)
    write_atomic(path, lambda tmp: Path(tmp).write_text(text))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.sizing")
    parser.add_argument("--kit", required=True, help=f"{', '.join(KITS)} or both")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--designs", default=None, help="folder of the sizes files (default designs/)")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--run", default=None, help="label of the run, named sizing-KIT-LABEL (default the date)")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "frieze_tile.sizing", *argv])

    def log(line):
        print(line, flush=True)

    try:
        if args.jobs < 1:
            raise InputError(f"--jobs {args.jobs}: give one or more")
        kits = [load_kit(name) for name in (KITS if args.kit == "both" else (args.kit,))]
        results = {}
        for kit in kits:
            results[kit.name] = size_kit(kit, args.out, args.jobs, command, log, args.run)
    except InputError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    except (sim.SimulationError, MeasureError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    for name, result in results.items():
        target = Path(args.designs) / f"{name}.toml" if args.designs else default_sizes_file(name)
        text = designs_text(result)
        write_atomic(target, lambda tmp, text=text: Path(tmp).write_text(text))
        log(f"{name}: wrote {target} in {result.seconds / 60:.1f} min")
    write_report(args.report, results)
    log(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
