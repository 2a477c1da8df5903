"""LU.b and the spacing beside wide metal lines of ihp-sg13g2, measured on the project's blocks.

The layers and derivations follow the kit's KLayout deck (libs.tech/klayout/tech/drc). N+ is
Activ outside pSD and nSD.block, and a substrate tie is Activ inside pSD, both on the substrate,
which is everything outside NWell and PWell.block (nact_fet and ptap in ihp-sg13g2.drc). The deck
also cuts a ring 1 nm wide along the edge of DigiSub out of the substrate. That ring moves no
distance by more than 1 nm, so it is left out here.
"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as kdb

from frieze_tile.checks import CheckError
from frieze_tile.checks.files import judge_files
from frieze_tile.checks.taps import box_um, farthest, reach
from frieze_tile.checks.ties import read_layout
from frieze_tile.errors import InputError
from frieze_tile.kits import load_kit

KIT = "ihp-sg13g2"
TIE_RULE = "LU.b"
# the kit's names of the metal layer roles
NAMES = {"local": "Metal1", "h": "Metal2", "v": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
         "topmetal2": "TopMetal2"}
SUBSTRATE_ROLES = ("diff", "pimp", "nsd_block", "well", "pwell_block")
ENTRY_KEYS = ("layers", "space", "width", "run")


@dataclass(frozen=True)
class Violation:
    rule: str
    box: kdb.Box
    text: str


def flat(layout, top, kit, role):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers[role]))).merged()


def units(kit, value_nm):
    return int(round(value_nm * 1e-3 / kit.dbu_um))


def wide_rules(kit):
    """The entries of the kit's [wide_space], once their keys and layer roles are known."""
    table = kit.extra.get("wide_space")
    if not isinstance(table, dict) or not table:
        raise CheckError(f"kit {kit.name}: the technology file has no table [wide_space]")
    for group, entry in table.items():
        where = f"kit {kit.name}: [wide_space.\"{group}\"]"
        missing = [key for key in ENTRY_KEYS if key not in entry]
        if missing:
            raise CheckError(f"{where} lacks {', '.join(missing)}")
        unknown = [role for role in entry["layers"] if role not in kit.layers or role not in NAMES]
        if "unless" in entry and entry["unless"] not in kit.layers:
            unknown.append(entry["unless"])
        if unknown:
            raise CheckError(f"{where} names the layer roles {', '.join(unknown)}, which this check does not know")
        # the wide part is found by shrinking by half the width and growing back, in whole units
        if units(kit, entry["width"]) % 2:
            raise CheckError(f"{where}: width {entry['width']} nm is not an even number of database units")
    return table


def substrate(layers):
    """N+ areas and substrate ties on the substrate, as merged regions."""
    wells = layers["well"] + layers["pwell_block"]
    nplus = layers["diff"] - layers["pimp"] - layers["nsd_block"] - wells
    ties = (layers["diff"] & layers["pimp"]) - wells
    return nplus, ties


def tie_distance(layers, kit, dbu):
    """LU.b: every part of an N+ area on the substrate lies within the latch-up distance of a tie.

    The kit's deck flags an N+ area only when no part of it comes within the distance, so an
    area that reaches past the distance from inside it fails here and passes there.
    """
    nplus, ties = substrate(layers)
    outside = nplus - reach(ties, int(round(kit.latchup_um / dbu)))

    found = []
    for polygon in nplus.interacting(outside).each():
        box = polygon.bbox()
        place = f"N+ area at {box_um(box, dbu)}"
        if ties.is_empty():
            found.append(Violation(TIE_RULE, box, f"{place} has no substrate tie"))
            continue
        distance = farthest(polygon, ties) * dbu
        found.append(Violation(TIE_RULE, box, f"{place} lies {distance:.3f} um from a substrate tie "
                                              f"(limit {kit.latchup_um:.2f} um)"))
    return found


def gap(pair):
    """The box between the two edges of a pair over the stretch where they face each other, and
    the length of that stretch, which is None for edges off the axes.

    A Euclidean check also returns the ends of the longer edge that lie within the space of
    the shorter one's corners, so the box of the pair itself runs past the facing stretch.
    """
    a, b = pair.first, pair.second
    if a.dx() == 0 and b.dx() == 0:
        low = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        high = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
        return kdb.Box(min(a.p1.x, b.p1.x), low, max(a.p1.x, b.p1.x), high), high - low
    if a.dy() == 0 and b.dy() == 0:
        low = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
        high = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
        return kdb.Box(low, min(a.p1.y, b.p1.y), high, max(a.p1.y, b.p1.y)), high - low
    return pair.bbox(), None


def wide_space(layers, kit, dbu):
    """Spaces under the limit between a line and a wide line over a run longer than the threshold.

    A pair can be found more than once, from each side and by both checks, so pairs are told
    apart by their gap.
    """
    found = []
    for entry in wide_rules(kit).values():
        space, width, run = (units(kit, entry[key]) for key in ("space", "width", "run"))
        excluded = layers[entry["unless"]] if "unless" in entry else kdb.Region()
        for role, rule in entry["layers"].items():
            metal = layers[role]
            lines = metal - excluded
            wide = lines.sized(-width // 2).sized(width // 2) & lines
            if wide.is_empty():
                continue

            # the run must be longer than the threshold, so the least projection is one unit more.
            # Where both facing edges belong to the wide part, the metal edges under them shield
            # the pair and the separation check finds nothing, so the wide part is also checked
            # against itself. The kit's deck runs the separation check only.
            limits = (kdb.Metrics.Euclidian, None, run + 1, None)
            pairs = metal.separation_check(wide, space, False, *limits)
            pairs += wide.space_check(space, False, *limits)
            gaps = {}
            for pair in pairs.each():
                box, facing = gap(pair)
                gaps.setdefault((box.bottom, box.left, box.top, box.right), (box, facing, pair.distance()))
            for key in sorted(gaps):
                box, facing, distance = gaps[key]
                over = f" over {facing * dbu:.3f} um" if facing is not None else ""
                found.append(Violation(rule, box, f"{NAMES[role]} space {distance * dbu:.3f} um{over} at "
                                                  f"{box_um(box, dbu)} beside a line wider than "
                                                  f"{entry['width'] / 1000:.2f} um (limit {entry['space'] / 1000:.2f} um)"))
    return found


def violations(path, kit):
    """Every violation of one layout, LU.b first."""
    layout, top = read_layout(path)
    entries = wide_rules(kit).values()
    measured = set(SUBSTRATE_ROLES) | {role for entry in entries for role in entry["layers"]}
    roles = measured | {entry["unless"] for entry in entries if "unless" in entry}
    layers = {role: flat(layout, top, kit, role) for role in roles}
    if all(layers[role].is_empty() for role in measured):
        raise CheckError(f"{path}: no shape on the layers of {TIE_RULE} or of the wide-line spaces, nothing to judge")
    return tie_distance(layers, kit, layout.dbu) + wide_space(layers, kit, layout.dbu)


def judge(path, kit):
    return [f"{path}: {v.rule}: {v.text}" for v in violations(path, kit)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.checks.ihp_rules",
                                     description="every N+ area on the substrate lies within the latch-up distance "
                                                 "of a substrate tie (LU.b), and lines keep their space beside "
                                                 "wide lines")
    parser.add_argument("--kit", required=True)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        if kit.name != KIT:
            raise InputError(f"kit {kit.name!r}: this check measures the rules of {KIT} only")
        rules = [rule for entry in wide_rules(kit).values() for rule in entry["layers"].values()]
    except (InputError, CheckError) as err:
        print(f"ihp_rules: cannot check: {err}", file=sys.stderr)
        return 2

    kept = f"{TIE_RULE} and {', '.join(rules)}"
    return judge_files("ihp_rules", args.gds, lambda path: judge(path, kit), kept)


if __name__ == "__main__":
    sys.exit(main())
