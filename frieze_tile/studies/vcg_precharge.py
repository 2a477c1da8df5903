"""The precharge bench of the VCG array at chosen corners, outside signoff, on the array that
`signoff extract` makes with resistance.

Each corner's figures and the wall time of its bench are kept in results.csv as the bench ends,
so that the same command resumes a run that was cut short. A corner whose simulation fails is
printed with its reason and fails the command, and the next run tries it again."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from frieze_tile import sim
from frieze_tile.benches import Run, vcg_precharge
from frieze_tile.errors import InputError
from frieze_tile.extracted import ROOT
from frieze_tile.kits import load_kit
from frieze_tile.liberty import characterise as ch
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.sizes import default_sizes_file
from frieze_tile.studies.vcg_access import extract, keep, kept
from frieze_tile.timing import load_timing

CELL = vcg_precharge.ARRAY


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.studies.vcg_precharge")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corners", required=True, help="corner names, comma-separated")
    parser.add_argument("--run", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--stored", type=int, choices=(0, 1), default=vcg_precharge.STORED,
                        help="the value that every cell stores")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        corners = ch.corners_of(kit.name)
        wanted = args.corners.split(",")
        unknown = [name for name in wanted if name not in corners]
        if unknown:
            raise InputError(f"corners {', '.join(unknown)} are not in the limits file of {kit.name}")
        folder = (ROOT / "build" / "studies" / "vcg_precharge" / args.run / kit.name).resolve()
        results = folder / "results.csv"
        done = kept(results)
        timing = load_timing(default_sizes_file(kit.name))
        todo = [name for name in wanted if name not in done]
        netlist = extract(kit.name, folder / "netlists") if todo else None

        def bench(name):
            corner = corners[name]
            where = folder / name
            where.mkdir(parents=True, exist_ok=True)
            (where / "header.spice").write_text(sim.model_header(kit, corner.process, int(corner.temp)))
            run = Run(kit=kit, header=str(where / "header.spice"), netlist=str(netlist), folder=where,
                      corner=name, supply=corner.vdd, timing=timing)
            begun = time.monotonic()
            figures = vcg_precharge.precharge_array(run, stored=args.stored)
            return name, figures, time.monotonic() - begun

        failed = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(bench, name): name for name in todo}
            for future in as_completed(futures):
                try:
                    name, figures, seconds = future.result()
                except (MeasureError, SimulationError) as err:
                    failed[futures[future]] = str(err)
                    continue
                for note in figures.notes:
                    print(f"vcg_precharge: {name}: {note}", file=sys.stderr)
                keep(results, name, {**figures, "seconds": seconds})
                done[name] = {**figures, "seconds": seconds}
    except (InputError, MeasureError, SimulationError, ValueError) as err:
        print(f"vcg_precharge: {err}", file=sys.stderr)
        return 1

    print(f"precharge of {CELL} on {kit.name}, every cell storing {args.stored}, run {args.run}")
    print("| corner | time (ns) | slowest column | fastest column (ns) | bench (s) |")
    print("|---|---|---|---|---|")
    for name in wanted:
        if name in failed:
            print(f"| {name} | not measured: {failed[name]} |" + " |" * 3)
            continue
        f = done[name]
        columns = [value for key, value in f.items() if key.startswith("time_c")]
        cells = [f.get("time_ns"), f.get("slowest_column"), min(columns, default=None), f.get("seconds")]
        print(f"| {name} | " + " | ".join("not met" if v is None else f"{v:.4g}" for v in cells) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
