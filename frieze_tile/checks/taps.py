"""Latch-up distance from every diffusion to a tap of its own well, and the dummy edge around the live cells."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from frieze_tile.checks import CheckError
from frieze_tile.checks.files import judge_files
from frieze_tile.checks.ties import read_layout
from frieze_tile.errors import InputError
from frieze_tile.kits import load_kit

# the live cells and the dummies of release 1 and of the read port with a virtual cell ground
LIVE = ("sram8t_cell", "sram8t_vcg_cell")
DUMMY = ("sram8t_dummy", "sram8t_vcg_dummy", "sram8t_vcg_dummy_through")
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class Active:
    """The diffusion of one layout, flattened and sorted into taps and transistor diffusion."""

    well: kdb.Region
    ntap: kdb.Region
    ptap: kdb.Region
    pdiff: kdb.Region
    ndiff: kdb.Region


def flat(layout, top, kit, role):
    spec = kit.layers.get(role)
    if spec is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def classify(layout, top, kit):
    """Split the diffusion into n-taps, p-taps and p- and n-diffusion.

    A tap is a piece of the tap layer that no gate poly crosses, which tells taps from
    transistors where both share one layer and changes nothing where taps have a layer of
    their own. An n-tap lies in the well outside the p implant, and inside the n implant
    where the kit draws one. A p-tap lies outside the well inside the p implant. Any other
    diffusion, a tap with the wrong implant included, is p-diffusion in the well and
    n-diffusion outside it.
    """
    well = flat(layout, top, kit, "well")
    pimp = flat(layout, top, kit, "pimp")
    active = flat(layout, top, kit, "diff") | flat(layout, top, kit, "tap")
    gates = active & flat(layout, top, kit, "poly")
    taps = flat(layout, top, kit, "tap").not_interacting(gates)

    ntap = (taps & well) - pimp
    if "nimp" in kit.layers:
        ntap &= flat(layout, top, kit, "nimp")
    ptap = (taps - well) & pimp
    diffusion = active - ntap - ptap
    return Active(well=well, ntap=ntap, ptap=ptap, pdiff=diffusion & well, ndiff=diffusion - well)


def circle(radius):
    """A polygon inside the circle of the given radius, with a vertex on each axis."""
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(kdb.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return kdb.Polygon(points)


def reach(taps, radius):
    """Everything within radius of a tap.

    The taps are grown by an inscribed polygon of the circle rather than by Region.sized.
    Sizing keeps square corners (mode 2 and up) or cuts them on the tangent (mode 1), which
    passes a diagonal diffusion up to 41% or 8% past the distance, or cuts them on the chord
    (mode 0), which fails one up to 29% inside it. The inscribed polygon is exact along x
    and y and at most a few nanometres strict in between.
    """
    if taps.is_empty():
        return kdb.Region()
    return taps.minkowski_sum(circle(radius)).merged()


def edges(region):
    """Every edge of a region, holes included, as rows of x0, y0, x1, y1."""
    rows = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def nearest(points, segments):
    """Distance from each point to the nearest of the segments."""
    start, step = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length = np.maximum((step ** 2).sum(axis=1), 1.0)
    found = np.empty(len(points))
    for first in range(0, len(points), 2000):
        chunk = points[first:first + 2000, None, :]
        t = np.clip(((chunk - start) * step).sum(axis=2) / length, 0.0, 1.0)
        closest = start + t[..., None] * step
        found[first:first + 2000] = np.hypot(*(chunk - closest).transpose(2, 0, 1)).min(axis=1)
    return found


def samples(polygon):
    """Points along the edges of polygon and on a grid inside it, in database units.

    The boundary is sampled at one unit and the inside at ten units or coarser for large
    pieces, so the farthest point is found to a few nanometres.
    """
    border = []
    for edge in polygon.each_edge():
        count = max(1, min(int(edge.length()), 4000))
        t = np.arange(count) / count
        border.append(np.column_stack((edge.p1.x + t * edge.dx(), edge.p1.y + t * edge.dy())))
    box = polygon.bbox()
    pitch = max(10, int(math.sqrt(box.width() * box.height() / 4000)))
    grid = [(x, y) for x in range(box.left, box.right + 1, pitch) for y in range(box.bottom, box.top + 1, pitch)]
    inside = grid if polygon.is_box() else [(x, y) for x, y in grid if polygon.inside(kdb.Point(x, y))]
    return np.vstack(border + [np.array(inside, dtype=float).reshape(-1, 2)])


def farthest(polygon, taps):
    """Distance in database units from the farthest point of polygon to the nearest tap.

    Taps farther from the piece than its centre's distance plus its half diagonal cannot
    be the nearest tap of any of its points, so only the others are measured.
    """
    box = polygon.bbox()
    centre = np.array([[box.center().x, box.center().y]], dtype=float)
    bound = nearest(centre, edges(taps))[0] + math.hypot(box.width(), box.height()) / 2
    margin = int(math.ceil(bound))
    near = taps.interacting(kdb.Region(box.enlarged(margin, margin)))
    return nearest(samples(polygon), edges(near)).max()


def box_um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def latchup(path, layout, top, kit):
    dbu = layout.dbu
    limit = int(round(kit.latchup_um / dbu))
    found = classify(layout, top, kit)
    if found.pdiff.is_empty() and found.ndiff.is_empty():
        raise CheckError(f"{path}: no diffusion on the kit's diffusion layers, nothing to judge")

    # a p-diffusion counts only the n-taps of its own merged well, an n-diffusion every p-tap
    groups = []
    for well in found.well.each():
        own = kdb.Region(well)
        groups.append(("p-diffusion", "an", "n-tap of its well", found.pdiff & own, found.ntap & own))
    groups.append(("n-diffusion", "a", "p-tap", found.ndiff, found.ptap))

    problems = []
    for kind, article, tap_name, diffusion, taps in groups:
        outside = diffusion - reach(taps, limit)
        for polygon in diffusion.interacting(outside).each():
            place = f"{path}: {kind} at {box_um(polygon.bbox(), dbu)}"
            if taps.is_empty():
                problems.append(f"{place} has no {tap_name}")
                continue
            distance = farthest(polygon, taps) * dbu
            problems.append(f"{place} lies {distance:.2f} um from {article} {tap_name} (limit {kit.latchup_um:.2f} um)")
    return problems


def placed_boxes(layout, top, kit, names):
    """Boxes of every instance in top of a cell named in names, from its boundary shape where it
    has one."""
    boxes = []
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            continue
        boundary = cell.bbox_per_layer(layout.layer(*kit.layers["boundary"]))
        frame = cell.bbox() if boundary.empty() else boundary
        for instance in top.each_inst():
            if instance.cell_index != cell.cell_index():
                continue
            boxes.extend(frame.transformed(trans) for trans in instance.cell_inst.each_cplx_trans())
    return boxes


def spans(intervals):
    """Union of closed intervals as sorted, disjoint pairs."""
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def dummy_edge(path, layout, top, kit):
    live = placed_boxes(layout, top, kit, LIVE)
    if not live:
        raise CheckError(f"{path}: no live cell ({' or '.join(LIVE)}) placed in {top.name}, so it is not an array "
                         f"or column")
    dummies = kdb.Region()
    for box in placed_boxes(layout, top, kit, DUMMY):
        dummies.insert(box)
    dummies.merge()

    edge = kdb.Box()
    for box in live:
        edge += box
    rows = spans((b.bottom, b.top) for b in live)
    columns = spans((b.left, b.right) for b in live)

    # a strip one unit wide just outside each side of the live cells, over the rows or columns that meet it
    sides = {
        "left": ("x", edge.left, "y", [kdb.Box(edge.left - 1, a, edge.left, b) for a, b in rows]),
        "right": ("x", edge.right, "y", [kdb.Box(edge.right, a, edge.right + 1, b) for a, b in rows]),
        "bottom": ("y", edge.bottom, "x", [kdb.Box(a, edge.bottom - 1, b, edge.bottom) for a, b in columns]),
        "top": ("y", edge.top, "x", [kdb.Box(a, edge.top, b, edge.top + 1) for a, b in columns]),
    }
    dbu = layout.dbu
    problems = []
    for side, (axis, position, along, strips) in sides.items():
        uncovered = kdb.Region()
        for strip in strips:
            uncovered.insert(strip)
        uncovered -= dummies
        if uncovered.is_empty():
            continue
        if along == "y":
            gaps = spans((b.bottom, b.top) for b in (p.bbox() for p in uncovered.each()))
        else:
            gaps = spans((b.left, b.right) for b in (p.bbox() for p in uncovered.each()))
        text = ", ".join(f"{low * dbu:.3f} to {high * dbu:.3f}" for low, high in gaps)
        problems.append(f"{path}: dummy edge missing on the {side} side at {axis} = {position * dbu:.3f} um, "
                        f"{along} from {text} um")
    return problems


def judge(path, kit, periphery=False):
    """Violations of one array or column layout, or of a periphery block, which has no dummies."""
    layout, top = read_layout(path)
    if periphery:
        if placed_boxes(layout, top, kit, LIVE):
            raise CheckError(f"{path}: {top.name} places live cells, so its dummy edge must be judged too "
                             f"(leave out --periphery)")
        return latchup(path, layout, top, kit)
    problems = dummy_edge(path, layout, top, kit)
    return latchup(path, layout, top, kit) + problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.checks.taps",
                                     description="every diffusion lies within the latch-up distance of a tap "
                                                 "of its own well, and dummies surround the live cells")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--periphery", action="store_true",
                        help="the layouts are periphery blocks without live cells, judged for the distance only")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
    except InputError as err:
        print(f"taps: cannot check: {err}", file=sys.stderr)
        return 2

    kept = f"every diffusion within {kit.latchup_um:.2f} um of a tap of its well"
    if not args.periphery:
        kept += ", with dummies on all four sides"
    return judge_files("taps", args.gds, lambda path: judge(path, kit, args.periphery), kept)


if __name__ == "__main__":
    sys.exit(main())
