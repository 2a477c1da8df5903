import argparse
import shutil
import sys
from pathlib import Path

from frieze_tile.build import (ARRAYS, DECODER_BLOCKS, LOGIC_CELLS, ROW_CELLS, VCG_ARRAYS, VCG_PRECHARGE,
                                VCG_ROW_CELLS, VCG_SITE, vcg_precharge_name)
from frieze_tile.errors import InputError
from frieze_tile.kits import load_kit
from frieze_tile.sizes import default_sizes_file, load_sizes
from frieze_tile.views.symbol import write_symbols
from frieze_tile.views.verilog import MODEL, VerilogError, write_verilog

SYMBOLS = ("sram8t_cell",) + tuple(name for name, _, _ in ARRAYS)


def committed(kit):
    """The built files that views/<kit>/ holds copies of, by the folder of build/<kit>/ they are in."""
    arrays = tuple(name for name, _, _ in ARRAYS)
    vcg = VCG_ROW_CELLS + tuple(name for name, _, _ in VCG_ARRAYS) + (VCG_SITE,) + LOGIC_CELLS + DECODER_BLOCKS
    if vcg_precharge_name(kit, load_sizes(default_sizes_file(kit.name), kit)) == VCG_PRECHARGE:
        vcg += (VCG_PRECHARGE,)
    return {"lef": [f"{name}.lef" for name in ROW_CELLS + arrays + (kit.site["name"],) + vcg],
            "verilog": [f"{name}.v" for name in (MODEL,) + arrays],
            "symbol": [f"{name}.sym" for name in SYMBOLS]}


def copy(kit, out, to):
    """Replace the views of views/<kit>/ with those of the build in out, after checking that all are built."""
    built = Path(out) / kit.name
    sources = [built / folder / name for folder, names in committed(kit).items() for name in names]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise InputError(f"{', '.join(missing)} not built: run make views first")
    target = Path(to) / kit.name
    target.mkdir(parents=True, exist_ok=True)
    for old in target.iterdir():
        if old.suffix in (".lef", ".v", ".sym"):
            old.unlink()
    for path in sources:
        shutil.copyfile(path, target / path.name)
    return len(sources)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.views")
    sub = parser.add_subparsers(dest="command", required=True)
    write = sub.add_parser("write", help="write the Verilog model and the symbols of one kit into the build")
    write.add_argument("--kit", required=True)
    write.add_argument("--out", default="build")
    put = sub.add_parser("copy", help="copy the built LEF, Verilog and symbols of one kit into views/<kit>/")
    put.add_argument("--kit", required=True)
    put.add_argument("--out", default="build")
    put.add_argument("--to", default="views")
    args = parser.parse_args(argv)

    try:
        kit = load_kit(args.kit)
        if args.command == "write":
            count = len(write_verilog(kit.name, ARRAYS, out=args.out))
            count += len(write_symbols(kit.name, SYMBOLS, ARRAYS, out=args.out))
            print(f"wrote {count} views for {kit.name} in {args.out}/{kit.name}")
        else:
            count = copy(kit, args.out, args.to)
            print(f"copied {count} views of {kit.name} to {args.to}/{kit.name}")
    except (InputError, VerilogError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
