import argparse
import os
import sys
from pathlib import Path

from frieze_tile.benches import BENCHES, TILE_PORTS, Run, dff
from frieze_tile.decoder import DECODERS
from frieze_tile.errors import InputError
from frieze_tile.kits import load_kit
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing

SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", choices=sorted(TILE_PORTS) + [dff.CELL] + sorted(DECODERS),
                        default="sram8t_tile",
                        help="the tile that the tile benches instantiate, or the flip-flop or decoder of its bench")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        missing = [name for name in SETTINGS if not os.environ.get(name)]
        if missing:
            raise InputError(f"{', '.join(missing)} not set: the bench runs under signoff")
        run = Run(kit=kit, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                  folder=Path(os.environ["SIGNOFF_DIR"]), corner=os.environ["SIGNOFF_CORNER"],
                  supply=float(os.environ["SIGNOFF_VDD"]), timing=load_timing(default_sizes_file(kit.name)),
                  cell=args.cell)
        figures = BENCHES[args.bench](run)
    except (InputError, MeasureError, SimulationError, ValueError) as err:
        print(f"{args.bench}: {err}", file=sys.stderr)
        return 1
    for note in getattr(figures, "notes", ()):
        print(f"{args.bench}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
