import argparse
import sys

from frieze_tile.errors import InputError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="generate GDS, SPICE and LEF of every cell of one kit")
    b.add_argument("--kit", required=True)
    b.add_argument("--rows", default="16")
    b.add_argument("--cols", default="16")
    b.add_argument("--sizes", default=None, help="sizes file (default designs/<kit>.toml)")
    b.add_argument("--out", default="build")
    b.add_argument("--cells", default=None, help="comma-separated cells to write (default all)")
    args = parser.parse_args(argv)

    from frieze_tile.build import build
    try:
        cells = build(args.kit, rows=args.rows, cols=args.cols, sizes_file=args.sizes, out=args.out,
                      only=args.cells)
    except InputError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print(f"built {len(cells)} cells for {args.kit} in {args.out}/{args.kit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
