"""The read arc of the column against the wait from PRE_N release to RWL rising, at one corner."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from frieze_tile.benches.access import access_limit_ns
from frieze_tile.errors import InputError
from frieze_tile.extracted import ROOT
from frieze_tile.kits import load_kit
from frieze_tile.liberty import characterise as ch
from frieze_tile.liberty.__main__ import extract
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing

CELL = "sram8t_col16"
# the read arc of row 2, whose grid points the models group of run models-3 compared at ff_125
ROW = 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.studies.read_wait")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--waits", required=True, help="waits in ns, comma-separated")
    parser.add_argument("--run", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        corners = ch.corners_of(kit.name)
        if args.corner not in corners:
            raise InputError(f"corner {args.corner} is not in the limits file of {kit.name}")
        waits = [float(text) for text in args.waits.split(",")]
        if any(not wait > 0 for wait in waits):
            raise InputError(f"waits {args.waits}: every wait must be a positive time")
        folder = (ROOT / "build" / "studies" / "read_wait" / args.run / kit.name).resolve()
        timing = load_timing(default_sizes_file(kit.name))
        job = ch.Job(kit=kit, cell=CELL, corner=corners[args.corner], netlist=extract(kit.name, CELL, folder),
                     folder=folder / args.corner, timing=timing, access_ns=access_limit_ns(kit.name))
        job.header()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            tables = list(pool.map(lambda wait: ch.read_arc(job, ROW, 0, wait)[0], waits))
    except (InputError, MeasureError, SimulationError, ValueError) as err:
        print(f"read_wait: {err}", file=sys.stderr)
        return 1
    slews, loads = tables[0].slews, tables[0].loads
    print(f"read arc of row {ROW} of {CELL} at {args.corner} on {kit.name}, delay in ns, run {args.run}")
    print("| wait (ns) | " + " | ".join(f"{s:g} ns, {1000 * c:g} fF" for s in slews for c in loads) + " |")
    print("|---|" + "---|" * len(slews) * len(loads))
    for wait, table in zip(waits, tables):
        print(f"| {wait:g} | " + " | ".join(f"{v:.4f}" for v in table.values.flatten()) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
