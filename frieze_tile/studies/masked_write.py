"""Read-disturb SNM of the schematic cell with WWL high and both write bitlines high, at every corner.

This is the state of a cell in a column that tries to mask a write by holding both bitlines
high. The plan offers no masked write, so the study only shows how much margin such a cell has."""

import argparse
import sys
from pathlib import Path

from frieze_tile import benches
from frieze_tile.kits import KITS, load_kit
from frieze_tile.sizes import default_sizes_file, load_sizes

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.studies.masked_write")
    parser.add_argument("--out", default="build/studies/masked_write")
    args = parser.parse_args(argv)
    print("| kit | corner | hold SNM (mV) | read-disturb SNM (mV) |")
    print("|---|---|---|---|")
    for name in KITS:
        kit = load_kit(name)
        sizes = load_sizes(default_sizes_file(name), kit)
        for process in PROCESSES:
            for temp in TEMPS:
                run = benches.schematic(kit, sizes, process, temp, Path(args.out) / f"{name}_{process}_{temp}")
                hold = min(benches.butterfly(run))
                disturb = min(benches.butterfly(run, wordline=True))
                corner = f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"
                print(f"| {name} | {corner} | {1000 * hold:.1f} | {1000 * disturb:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
