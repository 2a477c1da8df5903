"""The precharge bench of the VCG array at chosen corners, outside signoff, on the array that
`signoff extract` makes with resistance.

Each corner's figures and the wall time of its bench are kept in results.csv as the bench ends,
so that the same command resumes a run that was cut short. A corner whose simulation fails is
printed with its reason and fails the command, and the next run tries it again."""

import argparse
import sys
import time

from frieze_tile.benches import vcg_precharge
from frieze_tile.errors import InputError
from frieze_tile.extracted import ROOT
from frieze_tile.kits import load_kit
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.studies.vcg_access import extract, run_corners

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
    wanted = args.corners.split(",")

    def measure(run):
        begun = time.monotonic()
        figures = vcg_precharge.precharge_array(run, stored=args.stored)
        figures["seconds"] = time.monotonic() - begun
        return figures

    try:
        kit = load_kit(args.kit)
        folder = (ROOT / "build" / "studies" / "vcg_precharge" / args.run / kit.name).resolve()
        done, failed = run_corners(kit, wanted, folder, measure, args.jobs, extract, "vcg_precharge")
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
