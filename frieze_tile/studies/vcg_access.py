"""The access bench of the VCG array at chosen corners, outside signoff, on the array that
`signoff extract` makes with resistance.

Each corner's figures are kept in results.csv as its bench ends, so that the same command
resumes a run that was cut short. A corner whose simulation fails is printed with its reason
and fails the command, and the next run tries it again."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

from frieze_tile import sim
from frieze_tile.benches import Run, vcg_access
from frieze_tile.errors import InputError
from frieze_tile.extracted import ROOT
from frieze_tile.kits import load_kit
from frieze_tile.liberty import characterise as ch
from frieze_tile.liberty.__main__ import extract as extract_cell
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing

CELL = vcg_access.ARRAY
FIELDS = ("corner", "figure", "value")


def extract(kit_name, folder):
    """The rc-extracted array, as the VCG configuration of the kit extracts it."""
    return extract_cell(kit_name, CELL, folder, config=vcg_access.LIMITS[kit_name])


def kept(path):
    """{corner: {figure: value}} of the corners that a run has finished."""
    if not path.is_file():
        return {}
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise InputError(f"{path}: the header is not {','.join(FIELDS)}")
        for line, row in enumerate(reader, start=2):
            try:
                found.setdefault(row["corner"], {})[row["figure"]] = float(row["value"])
            except (TypeError, ValueError):
                raise InputError(f"{path}: line {line} is not a corner, a figure and a number") from None
    return found


def keep(path, corner, figures):
    new = not path.is_file()
    with open(path, "a", newline="") as handle:
        writer = csv.writer(handle)
        if new:
            writer.writerow(FIELDS)
        writer.writerows((corner, name, f"{value:.6g}") for name, value in figures.items())


def run_corners(kit, wanted, folder, measure, jobs, netlist_of, label):
    """Run measure(run) on the extracted array at every corner of wanted that folder/results.csv
    does not hold yet, jobs at a time, and keep each corner's figures as its run ends.

    Returns the kept figures of every finished corner and the reason of each corner that failed."""
    corners = ch.corners_of(kit.name)
    unknown = [name for name in wanted if name not in corners]
    if unknown:
        raise InputError(f"corners {', '.join(unknown)} are not in the limits file of {kit.name}")
    results = folder / "results.csv"
    done = kept(results)
    timing = load_timing(default_sizes_file(kit.name))
    todo = [name for name in wanted if name not in done]
    netlist = netlist_of(kit.name, folder / "netlists") if todo else None

    def bench(name):
        corner = corners[name]
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        (where / "header.spice").write_text(sim.model_header(kit, corner.process, int(corner.temp)))
        run = Run(kit=kit, header=str(where / "header.spice"), netlist=str(netlist), folder=where,
                  corner=name, supply=corner.vdd, timing=timing)
        return name, measure(run)

    failed = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(bench, name): name for name in todo}
        for future in as_completed(futures):
            try:
                name, figures = future.result()
            except (MeasureError, SimulationError) as err:
                failed[futures[future]] = str(err)
                continue
            for note in figures.notes:
                print(f"{label}: {name}: {note}", file=sys.stderr)
            keep(results, name, figures)
            done[name] = dict(figures)
    return done, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.studies.vcg_access")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corners", required=True, help="corner names, comma-separated")
    parser.add_argument("--run", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    wanted = args.corners.split(",")
    try:
        kit = load_kit(args.kit)
        folder = (ROOT / "build" / "studies" / "vcg_access" / args.run / kit.name).resolve()
        done, failed = run_corners(kit, wanted, folder, vcg_access.vcg_access, args.jobs, extract, "vcg_access")
    except (InputError, MeasureError, SimulationError, ValueError) as err:
        print(f"vcg_access: {err}", file=sys.stderr)
        return 1

    print(f"access of {CELL} on {kit.name}, run {args.run}")
    print("| corner | time (ns) | row of zeros (ns) | alternate (ns) | RBL before RWL (mV) | swing (mV) | RGND, row of zeros (mV) |")
    print("|---|---|---|---|---|---|---|")
    for name in wanted:
        if name in failed:
            print(f"| {name} | not measured: {failed[name]} |" + " |" * 5)
            continue
        f = done[name]
        cells = [f.get(key) for key in ("time_ns", "row0_most_time_ns", "alternate_least_time_ns", "rbl_before_rwl_mv",
                                        "swing_mv", "row0_most_rgnd_mv")]
        print(f"| {name} | " + " | ".join("not met" if v is None else f"{v:.4g}" for v in cells) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
