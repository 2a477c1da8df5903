"""The access time of a run of the VCG access study against the integral of C dV / I on RBL.

The read of the slowest 0 of the row of zeros is taken again as C dV / I on the same
rc-extracted array, with RGND of the row held at the level that the bench printed when that
column passed 50 mV. The bench times the read from RWL at half the supply, while C dV / I takes
RWL at the supply from the start, so the second half of RWL's edge is added to it. No discharge
is counted during that half edge, which bounds the second method from above by at most half an
edge."""

import argparse
import sys

from frieze_tile import sim
from frieze_tile.benches import Run, vcg_access
from frieze_tile.errors import InputError
from frieze_tile.extracted import ROOT
from frieze_tile.kits import load_kit
from frieze_tile.liberty import characterise as ch
from frieze_tile.measure import MeasureError
from frieze_tile.sim import SimulationError
from frieze_tile.sizes import default_sizes_file
from frieze_tile.studies.vcg_access import CELL, kept
from frieze_tile.timing import load_timing

# a factor of 2 in either sense lies outside
TOLERANCE = 0.25
PATTERN = "row0_most"
NEEDED = ("time_ns", f"{PATTERN}_time_ns", f"{PATTERN}_slowest_column", f"{PATTERN}_rgnd_mv")


def bench_figures(results, corner):
    """The figures of one corner of a study run that the second method needs."""
    if not results.is_file():
        raise InputError(f"{results} is missing: run the VCG access study first")
    found = kept(results).get(corner)
    if found is None:
        raise InputError(f"{results} holds no figures of {corner}")
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise InputError(f"{results}: {corner} has no {', '.join(missing)}")
    column = found[f"{PATTERN}_slowest_column"]
    if column != int(column) or not 0 <= column < vcg_access.COLS:
        raise InputError(f"{results}: {corner} names column {column:g}, which is not a live column")
    # the method models the row of zeros only, so it cannot judge a slower read of the other pattern
    if found["time_ns"] != found[f"{PATTERN}_time_ns"]:
        raise InputError(f"{results}: at {corner} the access time {found['time_ns']:g} ns is not that of the "
                         f"row of zeros ({found[f'{PATTERN}_time_ns']:g} ns)")
    return {**found, f"{PATTERN}_slowest_column": int(column)}


def second_time_ns(charge_ns, edge_ns):
    """C dV / I from RWL at the supply, moved to the bench's start at RWL at half the supply."""
    return charge_ns + edge_ns / 2


def agrees(bench_ns, second_ns, tolerance=TOLERANCE):
    """Whether the bench's time lies within tolerance of the second method's, as a share of it."""
    if not (bench_ns > 0 and second_ns > 0):
        raise MeasureError(f"access times must be positive, not {bench_ns:g} and {second_ns:g} ns")
    return abs(bench_ns - second_ns) <= tolerance * second_ns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.studies.vcg_access_second")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the study run whose figures and netlist are compared")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        corner = ch.corners_of(kit.name).get(args.corner)
        if corner is None:
            raise InputError(f"corner {args.corner} is not in the limits file of {kit.name}")
        folder = (ROOT / "build" / "studies" / "vcg_access" / args.run / kit.name).resolve()
        found = bench_figures(folder / "results.csv", corner.name)
        header = folder / corner.name / "header.spice"
        netlist = folder / "netlists" / f"{CELL}.spice"
        for path in (header, netlist):
            if not path.is_file():
                raise InputError(f"{path} is missing: the study run did not leave it")
        timing = load_timing(default_sizes_file(kit.name))
        run = Run(kit=kit, header=str(header), netlist=str(netlist), folder=folder / corner.name / "second",
                  corner=corner.name, supply=corner.vdd, timing=timing)
        column = found[f"{PATTERN}_slowest_column"]
        rgnd_mv = found[f"{PATTERN}_rgnd_mv"]
        charge = vcg_access.read_charge_time(run, column, rgnd_mv / 1000)
        second = second_time_ns(charge["time_ns"], timing.edge_ns)
        within = agrees(found["time_ns"], second)
    except (InputError, MeasureError, SimulationError, ValueError) as err:
        print(f"vcg_access_second: {err}", file=sys.stderr)
        return 1

    print(f"access of {CELL} on {kit.name} at {corner.name}, run {args.run}, column {column}")
    print("| figure | value |")
    print("|---|---|")
    print(f"| RGND held at (mV) | {rgnd_mv:.4g} |")
    print(f"| RBL capacitance at the supply (fF) | {charge['cap_ff']:.4g} |")
    print(f"| read current at the supply (uA) | {charge['current_ua']:.4g} |")
    print(f"| C dV / I from RWL at the supply (ns) | {charge['time_ns']:.4g} |")
    print(f"| the same from RWL at half the supply (ns) | {second:.4g} |")
    print(f"| access bench, time_ns (ns) | {found['time_ns']:.4g} |")
    print(f"| bench over second method | {found['time_ns'] / second:.4f} |")
    if not within:
        print(f"vcg_access_second: the bench's {found['time_ns']:.4g} ns lies more than {TOLERANCE:.0%} from "
              f"{second:.4g} ns", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
