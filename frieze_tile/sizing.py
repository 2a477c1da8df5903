import argparse
import datetime
import itertools
import math
import multiprocessing
import shlex
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from frieze_tile import benches, netlist, sim
from frieze_tile.errors import InputError
from frieze_tile.kits import KITS, load_kit
from frieze_tile.layout import write_atomic
from frieze_tile.measure import MeasureError, worst
from frieze_tile.sizes import Size, Sizes, default_sizes_file

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
REPORT = ROOT / "doc" / "sizing.md"

# rows of the specification that the 6T core is sized for, and the row that bounds the read
CORE_ROWS = ("hold_snm", "write_margin")
ACCESS_ROW = "read_access"
RATIO_ROW = "read_current_ratio"

# candidates within this much relative margin of the best are ties, broken by the least area
TIE = 0.01

# Pull-up width stays at the minimum and the pull-ups are lengthened, because with minimum-length
# pull-ups write margin at the cold skewed corner is the tight row. Their length steps by the minimum length on sky130A
# and by half of it on ihp-sg13g2, because a sky130A deck takes about ten times longer to load.
# PD and AX widths stay within about twice the starting widths chosen by hand, because the cell
# pitch follows them. The read stack width is walked on the sizing grid between the two ends
# of read_w. All values are in nm.
SEARCH = {
    "sky130A": {"pu_l": (150, 300, 450), "pd_w": (420, 840), "ax_w": (840, 1200),
                "read_w": (420, 1680)},
    "ihp-sg13g2": {"pu_l": (130, 200, 260, 330, 390, 460, 520), "pd_w": (150, 300, 450),
                   "ax_w": (300, 400, 600, 800), "read_w": (150, 800)},
}

# read stack estimate: a 16-row RBL falls from the supply to the 50 mV read criterion
RBL_ROWS = 16
READ_LEVEL = 0.05
# The estimate must stay within half the access limit, because it leaves out the RBL wire and
# the precharge device.
ACCESS_SHARE = 0.5
CAP_FREQUENCY = 1e6


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Spec:
    path: Path
    corners: tuple
    limits: dict
    access_ns: float
    ratio: float


def load_spec(kit, folder=SIGNOFF):
    """Corners and the sizing rows of the locked limits file whose kit is the kit's signoff kit."""
    for path in sorted(Path(folder).glob("*.limits.toml")):
        try:
            data = tomllib.loads(path.read_text())
        except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
            raise InputError(f"limits file {path} is not valid TOML: {err}") from None
        if data.get("kit") == kit.signoff_kit:
            break
    else:
        raise InputError(f"no limits file in {folder} is for signoff kit {kit.signoff_kit}")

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
    return Spec(path, corners, limits, float(access["max"]), float(ratio["min"]))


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


def choose(tables, limits, areas):
    """Key of the candidate with the largest smaller relative margin.

    Candidates that meet every limit and lie within TIE of the best are ties, and the one
    with the least area wins. A candidate that misses a limit never wins a tie."""
    if not tables:
        raise MeasureError("no candidates to choose from")
    scores = {key: score(table, limits) for key, table in tables.items()}
    _, best = worst(scores, "max")
    if best < 0:
        raise MeasureError(f"no candidate meets every limit: the best misses by {-best:.1%}")
    ties = [key for key in tables if scores[key] >= max(best - TIE, 0.0)]
    for key in ties:
        area = areas.get(key)
        if not isinstance(area, (int, float)) or not math.isfinite(area):
            raise MeasureError(f"candidate {key}: area {area!r} is not a number")
    return min(ties, key=lambda key: (areas[key], -scores[key]))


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


def access_estimate(cap, current, vdd):
    """Time in ns for current to discharge cap from vdd to the read criterion."""
    if not (cap > 0 and current > 0):
        raise MeasureError(f"RBL capacitance {cap:g} F and read current {current:g} A must be positive")
    return 1e9 * cap * (vdd - READ_LEVEL) / current


def core_area(sizes):
    """Sum of W*L over the six devices of the 6T core, in um2."""
    return 2 * sum(sizes[role].w * sizes[role].l for role in ("pu", "pd", "ax")) / 1e6


def candidates(kit, search):
    """Sizes of every candidate of the grid, by name, with a minimum read stack."""
    nfet, pfet = kit.mos["nfet"], kit.mos["pfet"]
    read = Size(search["read_w"][0], nfet.min_l_nm)
    found = {}
    for pu_l, pd_w, ax_w in itertools.product(search["pu_l"], search["pd_w"], search["ax_w"]):
        name = f"pu{pu_l}_pd{pd_w}_ax{ax_w}"
        found[name] = Sizes(f"candidate {name}", {
            "pu": Size(pfet.min_w_nm, pu_l), "pd": Size(pd_w, nfet.min_l_nm), "ax": Size(ax_w, nfet.min_l_nm),
            "rdg": read, "rda": read})
    return found


def check_search(kit, search):
    grid = kit.size_grid_nm
    bounds = {"pu_l": kit.mos["pfet"].min_l_nm, "pd_w": kit.mos["nfet"].min_w_nm,
              "ax_w": kit.mos["nfet"].min_w_nm, "read_w": kit.mos["nfet"].min_w_nm}
    for key, least in bounds.items():
        for value in search[key]:
            if value % grid or value < least:
                raise InputError(f"search {key} = {value} nm of {kit.name} is off the {grid} nm grid "
                                 f"or below {least} nm")


def with_read(sizes, width):
    read = Size(width, sizes["rda"].l)
    return Sizes(sizes.path, {**sizes.devices, "rdg": read, "rda": read})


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

def device_job(task):
    kit, corner, width_nm, folder = task
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sim.model_header(kit, corner.process, corner.temp))
    nfet_size, pfet_size, drain = device_sizes(kit, width_nm)
    deck = sim.render("device.sp.j2", header=str(header), corner=corner.name, supply=f"{corner.vdd:.6g}",
                      nfet=kit.mos["nfet"].model, pfet=kit.mos["pfet"].model, nfet_size=nfet_size,
                      pfet_size=pfet_size, drain_size=drain, frequency=f"{CAP_FREQUENCY:g}")
    log = sim.run(deck, folder, kit, "device")
    found = sim.values(log, ["nfet_on", "nfet_off", "pfet_on", "pfet_off", "drain_cap"])
    for name, value in found.items():
        if not value > 0:
            raise MeasureError(f"{folder}: {name} = {value:g}, expected a positive value")
    return found


def core_job(task):
    kit, sizes, corner, folder = task
    run = benches.schematic(kit, sizes, corner.process, corner.temp, folder, supply=corner.vdd)
    snm = min(benches.butterfly(run))
    _, write = worst(benches.write_margins_dc(run), "min")
    return {"hold_snm": 1000 * snm, "write_margin": 1000 * write}


def read_job(task):
    kit, sizes, corner, folder = task
    run = benches.schematic(kit, sizes, corner.process, corner.temp, folder, supply=corner.vdd)
    read = benches.read(run)
    cap = RBL_ROWS * device_job((kit, corner, sizes["rda"].w, Path(folder) / "device"))["drain_cap"]
    return {"ion_ua": read["ion_ua"], "current_ratio": read["current_ratio"], "cap_ff": 1e15 * cap,
            "access_ns": access_estimate(cap, 1e-6 * read["ion_ua"], corner.vdd)}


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
    run: str
    command: str
    date: str
    jobs: int
    devices: dict
    tables: dict
    areas: dict
    chosen: str
    sizes: Sizes
    final: dict
    ladder: list
    seconds: float = 0.0
    decks: int = 0


def read_stage(kit, spec, core, folder, jobs, log):
    search = SEARCH[kit.name]
    grid = kit.size_grid_nm
    low, high = search["read_w"]
    widths = list(range(low, high + grid, grid))
    target = ACCESS_SHARE * spec.access_ns
    ladder = []

    def sweep(width, corners):
        sizes = with_read(core, width)
        tasks = [(kit, sizes, c, folder / f"w{width}" / c.name) for c in corners]
        return dict(zip((c.name for c in corners), parallel(read_job, tasks, jobs)))

    widest = sweep(widths[-1], spec.corners)
    corner_name, slowest = worst({name: f["access_ns"] for name, f in widest.items()}, "max")
    ladder.append((widths[-1], corner_name, slowest))
    if slowest > target:
        raise MeasureError(f"read stack: {slowest:.2f} ns at {corner_name} with the widest RDG and RDA "
                           f"({widths[-1] / 1000:g} um), above the {target:g} ns target")
    by_name = {c.name: c for c in spec.corners}
    floor = 0
    for _ in range(len(spec.corners)):
        corner = by_name[corner_name]
        log(f"{kit.name}: read stack searched at {corner.name}")

        def test(batch):
            tasks = [(kit, with_read(core, w), corner, folder / f"w{w}" / corner.name) for w in batch]
            results = parallel(read_job, tasks, jobs)
            ladder.extend((w, corner.name, r["access_ns"]) for w, r in zip(batch, results))
            return [r["access_ns"] <= target for r in results]

        width = smallest_passing(widths[floor:], test, jobs)
        final = sweep(width, spec.corners)
        corner_name, slowest = worst({name: f["access_ns"] for name, f in final.items()}, "max")
        if slowest <= target:
            return with_read(core, width), final, ladder
        floor = widths.index(width) + 1
    raise MeasureError("read stack: the width search moved between corners without settling")


def size_kit(kit, out, jobs, command, log):
    spec = load_spec(kit)
    search = SEARCH[kit.name]
    check_search(kit, search)
    folder = Path(out).resolve() / kit.name
    for stage in ("devices", "core", "read"):
        shutil.rmtree(folder / stage, ignore_errors=True)
    started = time.monotonic()
    date = datetime.date.today().isoformat()

    # single devices
    log(f"{kit.name}: single devices at {len(spec.corners)} corners")
    tasks = [(kit, c, 1000, folder / "devices" / c.name) for c in spec.corners]
    devices = dict(zip((c.name for c in spec.corners), parallel(device_job, tasks, jobs)))

    # 6T core
    grid = candidates(kit, search)
    log(f"{kit.name}: {len(grid)} candidates at {len(spec.corners)} corners")
    tasks = [(kit, sizes, c, folder / "core" / name / c.name) for name, sizes in grid.items() for c in spec.corners]
    figures = iter(parallel(core_job, tasks, jobs))
    tables = {name: {c.name: next(figures) for c in spec.corners} for name in grid}
    areas = {name: core_area(sizes) for name, sizes in grid.items()}
    chosen = choose(tables, spec.limits, areas)
    log(f"{kit.name}: chose {chosen}")

    # read stack
    sizes, read, ladder = read_stage(kit, spec, grid[chosen], folder / "read", jobs, log)
    sizes = Sizes(str(default_sizes_file(kit.name)), sizes.devices)
    final = {c.name: {**tables[chosen][c.name], **read[c.name]} for c in spec.corners}

    result = Result(kit=kit, spec=spec, run=f"sizing-{kit.name}-{date}", command=command, date=date,
                    jobs=jobs, devices=devices, tables=tables, areas=areas, chosen=chosen, sizes=sizes,
                    final=final, ladder=ladder)
    result.seconds = time.monotonic() - started
    result.decks = sum(1 for _ in folder.rglob("*.sp"))
    return result


# outputs

def um_text(nm):
    return f"{nm / 1000:.2f}" if nm % 10 == 0 else f"{nm / 1000:.3f}"


def corner_text(corner):
    return f"{corner.process}, {corner.temp:g} C"


def designs_text(result):
    margins = relative_margins(result.final, result.spec.limits)
    by_name = {c.name: c for c in result.spec.corners}
    hold_corner, hold, _ = margins["hold_snm"]
    write_corner, write, _ = margins["write_margin"]
    lines = [f"# Generated by frieze_tile/sizing.py in run {result.run} with",
             f"#   {result.command}",
             f"# On the schematic the worst hold SNM is {hold:.0f} mV ({corner_text(by_name[hold_corner])}) and the "
             f"worst write margin",
             f"# {write:.0f} mV ({corner_text(by_name[write_corner])}). The bitcell sizing report gives every corner.",
             f"kit = \"{result.kit.name}\""]
    for role in ("pu", "pd", "ax", "rdg", "rda"):
        size = result.sizes[role]
        lines += ["", f"[{role}]", f"w_um = {um_text(size.w)}", f"l_um = {um_text(size.l)}"]
    return "\n".join(lines) + "\n"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def kit_section(result):
    kit, spec = result.kit, result.spec
    corners = {c.name: c for c in spec.corners}
    minutes = result.seconds / 60
    target = ACCESS_SHARE * spec.access_ns
    hold_min, write_min = spec.limits["hold_snm"][0], spec.limits["write_margin"][0]
    chosen = relative_margins(result.tables[result.chosen], spec.limits)
    final = relative_margins(result.final, spec.limits)
    access_corner, slowest = worst({name: f["access_ns"] for name, f in result.final.items()}, "max")
    ratio_corner, ratio = worst({name: f["current_ratio"] for name, f in result.final.items()}, "min")
    parts = [f"## {kit.name}"]

    parts.append(table(("run", "command", "date", "jobs", "ngspice runs", "wall time"), [
        (result.run, f"`{result.command}`", result.date, result.jobs, result.decks, f"{minutes:.1f} min")]))

    parts.append(f"Every figure in this section is from run {result.run}. The chosen sizes are written to "
                 f"the kit's designs file.")
    parts.append(table(("device", "W (um)", "L (um)"), [
        (role.upper(), um_text(result.sizes[role].w), um_text(result.sizes[role].l))
        for role in ("pu", "pd", "ax", "rdg", "rda")]))

    summary = [
        ("hold SNM", f"{final['hold_snm'][1]:.1f} mV", corner_text(corners[final["hold_snm"][0]]),
         f"{hold_min:g} mV or more", f"{final['hold_snm'][2]:.2f}"),
        ("write margin", f"{final['write_margin'][1]:.1f} mV", corner_text(corners[final["write_margin"][0]]),
         f"{write_min:g} mV or more", f"{final['write_margin'][2]:.2f}"),
        ("read current ratio", f"{ratio:.3g}", corner_text(corners[ratio_corner]), f"{spec.ratio:g} or more", ""),
        ("access estimate", f"{slowest:.2f} ns", corner_text(corners[access_corner]), f"{target:g} ns or less", ""),
    ]
    parts.append("The worst corner of each figure of the chosen sizes:")
    parts.append(table(("figure", "worst", "corner", "target", "relative margin"), summary))

    rows = []
    for name, corner in corners.items():
        f = result.final[name]
        rows.append((corner_text(corner), f"{f['hold_snm']:.1f}", f"{f['write_margin']:.1f}", f"{f['ion_ua']:.2f}",
                     f"{f['cap_ff']:.2f}", f"{f['access_ns']:.2f}", f"{f['current_ratio']:.3g}"))
    parts.append(f"Margins and read figures of the chosen sizes at every corner, at {spec.corners[0].vdd:g} V. "
                 f"RBL C is {RBL_ROWS} times the drain capacitance of RDA, and the access estimate is "
                 f"C (VDD - {1000 * READ_LEVEL:g} mV) over the read current. Hold SNM and write margin are "
                 f"those of the chosen candidate.")
    parts.append(table(("corner", "hold SNM (mV)", "write margin (mV)", "read current (uA)", "RBL C (fF)",
                        "access estimate (ns)", "read current ratio"), rows))

    rows = []
    for name, corner in corners.items():
        d = result.devices[name]
        rows.append((corner_text(corner), f"{1e6 * d['nfet_on']:.1f}", f"{1e6 * d['pfet_on']:.1f}",
                     f"{1e12 * d['nfet_off']:.3g}", f"{1e12 * d['pfet_off']:.3g}", f"{1e15 * d['drain_cap']:.3f}"))
    length = um_text(kit.mos["nfet"].min_l_nm)
    parts.append(f"Single devices of W/L = 1 um / {length} um: on current at |Vgs| = |Vds| = "
                 f"{spec.corners[0].vdd:g} V, off current at Vgs = 0, and the capacitance of a 1 um drain "
                 f"with gate, source and body at ground.")
    parts.append(table(("corner", "nfet on (uA)", "pfet on (uA)", "nfet off (pA/um)", "pfet off (pA/um)",
                        "drain C (fF/um)"), rows))

    scores = {name: score(t, spec.limits) for name, t in result.tables.items()}
    ranked = sorted(scores, key=lambda name: (-scores[name], result.areas[name]))[:10]
    rows = []
    for name in ranked:
        m = relative_margins(result.tables[name], spec.limits)
        size = name.replace("pu", "").replace("_pd", " ").replace("_ax", " ").split()
        rows.append((um_text(int(size[0])), um_text(int(size[1])), um_text(int(size[2])),
                     f"{m['hold_snm'][1]:.1f} ({corner_text(corners[m['hold_snm'][0]])})",
                     f"{m['write_margin'][1]:.1f} ({corner_text(corners[m['write_margin'][0]])})",
                     f"{scores[name]:.3f}", f"{result.areas[name]:.3f}"))
    parts.append(f"The ten best of the {len(result.tables)} candidates, with the read stack at its minimum "
                 f"width. The chosen candidate ({result.chosen}) gave {chosen['hold_snm'][1]:.1f} mV of hold "
                 f"SNM and {chosen['write_margin'][1]:.1f} mV of write margin at their worst corners.")
    parts.append(table(("PU L (um)", "PD W (um)", "AX W (um)", "hold SNM (mV)", "write margin (mV)",
                        "score", "core W*L (um2)"), rows))

    rows = [(um_text(w), corner_text(corners[name]), f"{t:.2f}", "yes" if t <= target else "no")
            for w, name, t in sorted(result.ladder)]
    parts.append(f"Widths of RDG and RDA tried at the slowest corner, against the {target:g} ns target:")
    parts.append(table(("W (um)", "corner", "access estimate (ns)", "meets"), rows))
    return "\n\n".join(parts) + "\n"


def report_head():
    rows = []
    for name, search in SEARCH.items():
        rows.append((name, ", ".join(um_text(v) for v in search["pu_l"]),
                     ", ".join(um_text(v) for v in search["pd_w"]),
                     ", ".join(um_text(v) for v in search["ax_w"]),
                     f"{um_text(search['read_w'][0])} to {um_text(search['read_w'][1])}"))
    return f"""# Bitcell sizing

The sizes of the 8T bitcell are chosen by frieze_tile/sizing.py from DC simulations of the
schematic of sram8t_tile at every corner of the specification, at the specification's supply.
The 6T core is sized first and the read stack second. The choice depends only on the rows of
the locked limits file, so the same command gives the same sizes.

## 6T core

Every candidate of a small grid of sizes is simulated at every corner. Hold SNM is the smaller
lobe of the hold butterfly (the hold testbench's own deck), and write margin is the worse of
writing 0 and 1 from a DC sweep of WWL (the second method of the write testbench). The relative
margin of a row is its worst-corner value less the limit, over the limit (100 mV for hold SNM,
80 mV for write margin). The chosen candidate has the largest smaller relative margin of the
two rows. Candidates within {TIE:g} of the best that meet both limits are taken as ties, and the
one with the least sum of W*L over the six core devices is chosen, because the cell area grows
with the widths.

The pull-up width stays at the kit minimum. The pull-ups are lengthened first, because with
minimum-length pull-ups write margin is the tight row, at the cold corner with the slow nfet and
the fast pfet (the design review, finding R4). The pull-down and access widths are kept between the minimum and
about twice the starting sizes, because the cell pitch follows them. Every size lies on the kit's
sizing grid, and every length not listed is the minimum.

{table(("kit", "PU L (um)", "PD W (um)", "AX W (um)", "RDG and RDA W (um)"), rows)}

## Read stack

RDG and RDA have equal widths, because the layout draws them on one diffusion, and the minimum
length. Their width is the smallest on the sizing grid for which the access estimate is at most
half the {ACCESS_ROW} limit at every corner. The estimate is C (VDD - {1000 * READ_LEVEL:g} mV) / I,
with I the read current of the read testbench on the schematic (RWL and RBL at VDD, QB high) and
C {RBL_ROWS} times the drain capacitance of one RDA. The drain capacitance is taken from an AC
simulation of the device model at 0 V on the drain, where the junction is widest, with gate,
source and body at ground, as on an unselected cell. Its diffusion reaches the kit's source and
drain extension rule beyond the gate.

The widest width is simulated first at every corner, and the corner with the slowest estimate is
searched in batches of widths, one simulation each. The width found is then simulated at every
corner, and the search repeats at any corner that still misses. The 6T core candidates carry a
read stack of the minimum width. Their hold SNM and write margin hold for the chosen read stack
as well, because RDG loads QB with its gate alone and the DC sweeps see no gate current.

Note that this is an estimate until the access testbench on sram8t_col16 exists. It leaves out
the RBL wire, the precharge device and the fall of the read current as RBL drops, which the
factor of two is meant to cover.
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
            results[kit.name] = size_kit(kit, args.out, args.jobs, command, log)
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
