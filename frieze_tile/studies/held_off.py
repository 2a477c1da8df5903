"""The access bench with PRE_N held high, on the netlist and header that signoff gave the access
bench at every corner of its last run. Both read rows must fail at every corner."""

import argparse
import sys
from pathlib import Path

from frieze_tile.benches import Run
from frieze_tile.benches.access import access
from frieze_tile.benches.dynamic import READ_LEVEL
from frieze_tile.extracted import CONFIGS, ROOT
from frieze_tile.kits import KITS, load_kit
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.studies.held_off")
    parser.add_argument("--out", default="build/studies/held_off")
    args = parser.parse_args(argv)
    print("| kit | corner | access time | lowest RBL before RWL (mV) | reasons |")
    print("|---|---|---|---|---|")
    failures = 0
    for name in KITS:
        kit = load_kit(name)
        timing = load_timing(default_sizes_file(name))
        runs = sorted((ROOT / "build" / "signoff" / CONFIGS[name] / "spec" / "access").glob("*/cells.spice"))
        if len(runs) != 15:
            print(f"held_off: {len(runs)} access runs of {CONFIGS[name]} found, expected 15", file=sys.stderr)
            return 2
        for cells in runs:
            corner = cells.parent.name
            run = Run(kit=kit, header=str(cells.parent / "header.spice"), netlist=str(cells),
                      folder=Path(args.out).resolve() / name / corner, corner=corner, supply=kit.vmin, timing=timing)
            figures = access(run, precharge=False)
            time = f"{figures['time_ns']:.3f} ns" if "time_ns" in figures else "not printed"
            failures += "time_ns" in figures or figures["rbl_before_rwl_mv"] >= 1000 * READ_LEVEL
            print(f"| {name} | {corner} | {time} | {figures['rbl_before_rwl_mv']:.1f} | {'; '.join(figures.notes)} |")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
