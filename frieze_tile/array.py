import math
from dataclasses import dataclass

import klayout.db as kdb

from frieze_tile.primitives.common import landing_width, via_landing

DUMMY, LIVE, TAP, FOOT = "dummy", "live", "tap", "foot"


@dataclass(frozen=True)
class Family:
    """Names of the row cells that an array is assembled from.

    through is a dummy that lets RWL and RGND pass to a foot driver at the row's end, and foot
    that driver; an array without feet has neither."""

    live: str = "sram8t_cell"
    dummy: str = "sram8t_dummy"
    tap: str = "sram8t_tap"
    precharge: str = "sram8t_precharge"
    through: str | None = None
    foot: str | None = None


RELEASE_ONE = Family()


@dataclass(frozen=True)
class ArrayPlan:
    """Where the columns and rows of an array stand.

    columns lists (kind, x, index) left to right, where kind is tap, dummy, live or foot and
    index counts live columns. A foot column stands right of the last tap strip and holds the
    foot driver of every live row. rows lists (kind, index) bottom to top: the bottom dummy row,
    the live rows, the top dummy row and the precharge row. Row k is mirrored in y when k
    is odd, so that neighbouring rows share their rails and wells."""

    name: str
    rows: int
    cols: int
    columns: tuple
    row_kinds: tuple
    width: int
    height: int
    cell_width: int
    tap_width: int
    row_height: int
    cells_per_segment: int
    tap_distance: int
    next_distance: int

    def row_y(self, k):
        return k * self.row_height

    def mirrored(self, k):
        return k % 2 == 1

    def track_y(self, k, y):
        """A height inside row k, measured in the unmirrored cell."""
        return self.row_y(k) + (self.row_height - y if self.mirrored(k) else y)

    def span_y(self, k, low, high):
        """Bottom and top in row k of a band from low to high in the unmirrored cell."""
        return tuple(sorted((self.track_y(k, low), self.track_y(k, high))))

    def foot_x(self):
        return next((x for kind, x, _ in self.columns if kind == FOOT), None)


def farthest_from_taps(lib, cell, tap, cells):
    """Largest horizontal distance from a diffusion of `cells` bitcells to the nearer tap strip
    on either side of them, in nm."""
    taps = lib.flat_region(tap.name, "tap").bbox()
    left_tap = taps.right
    right_tap = tap.width + cells * cell.width + taps.left
    worst = 0
    for box in (p.bbox() for p in lib.flat_region(cell.name, "diff").each()):
        for i in range(cells):
            a = tap.width + i * cell.width + box.left
            b = tap.width + i * cell.width + box.right
            middle = (left_tap + right_tap) / 2
            point = min(max(middle, a), b)
            worst = max(worst, min(point - left_tap, right_tap - point))
    return worst


def plan(lib, fp, cell, tap, rows, cols, name, per_segment=None, foot=None):
    """Columns split into segments between tap strips, as few strips as keep every diffusion
    within the kit's latch-up distance D of a tap, so the strip pitch lies above D.

    per_segment sets fewer cells between strips than D allows, for a slice of an array. foot is
    the foot driver's cell, placed right of the last tap strip."""
    limit = round(lib.kit.latchup_um * 1000)
    total = cols + 2
    most = 0
    while most < total and farthest_from_taps(lib, cell, tap, most + 1) <= limit:
        most += 1
    if most == 0:
        raise ValueError(f"{name}: one bitcell between two tap strips is already farther than {limit} nm from them")
    pitch = most * cell.width + tap.width
    if most < total and pitch <= limit:
        raise ValueError(f"{name}: tap pitch {pitch} nm does not exceed the latch-up distance {limit} nm")
    if per_segment is not None and not 0 < per_segment <= most:
        raise ValueError(f"{name}: {per_segment} cells between tap strips, where 1 to {most} fit")
    per_segment = per_segment or most

    segments = math.ceil(total / per_segment)
    base, extra = divmod(total, segments)
    columns, x, position = [], 0, 0
    for s in range(segments):
        columns.append((TAP, x, None))
        x += tap.width
        for _ in range(base + (1 if s < extra else 0)):
            if position == 0 or position == total - 1:
                columns.append((DUMMY, x, None))
            else:
                columns.append((LIVE, x, position - 1))
            x += cell.width
            position += 1
    columns.append((TAP, x, None))
    x += tap.width
    if foot is not None:
        columns.append((FOOT, x, None))
        x += foot.width

    row_kinds = ((DUMMY, None),) + tuple((LIVE, r) for r in range(rows)) + ((DUMMY, None), ("precharge", None))
    return ArrayPlan(name=name, rows=rows, cols=cols, columns=tuple(columns), row_kinds=row_kinds, width=x,
                     height=len(row_kinds) * fp.height, cell_width=cell.width, tap_width=tap.width,
                     row_height=fp.height, cells_per_segment=per_segment,
                     tap_distance=farthest_from_taps(lib, cell, tap, base + (1 if extra else 0)),
                     next_distance=farthest_from_taps(lib, cell, tap, per_segment + 1))


class ArrayBuilder:
    """Shapes of an array's own cell, drawn with klayout.db on the library's layout."""

    def __init__(self, lib, fp, p):
        self.lib, self.fp, self.plan = lib, fp, p
        self.rules = lib.kit.rules
        self.cell = lib.layout.create_cell(p.name)
        self.pins = {}

    def box(self, role, x0, y0, x1, y1):
        self.lib.box(self.cell, role, x0, y0, x1, y1)
        return (role, (int(x0), int(y0), int(x1), int(y1)))

    def place(self, name, x, k):
        sub = self.lib.layout.cell(name)
        p = self.plan
        if p.mirrored(k):
            trans = kdb.Trans(kdb.Trans.M0, x, p.row_y(k) + p.row_height)
        else:
            trans = kdb.Trans(x, p.row_y(k))
        self.cell.insert(kdb.CellInstArray(sub.cell_index(), trans))

    def h_via(self, cx, cy):
        """An h cut with the v layer's landing, its end enclosure along y."""
        r = self.rules
        half = r["h_cut"] // 2
        self.box("h_cut", cx - half, cy - half, cx + half, cy + half)
        side, end = r["v_cut_enclosure"], r["v_cut_enclosure_end"]
        self.box("v", cx - half - side, cy - half - end, cx + half + side, cy + half + end)

    def local_via(self, cx, cy):
        r = self.rules
        half = r["local_cut"] // 2
        self.box("local_cut", cx - half, cy - half, cx + half, cy + half)
        self.box("local", *via_landing(r, cx, cy))


def cell_name(family, p, row_kind, i):
    """The row cell that stands in column i of a row of row_kind, or None where none does."""
    kind = p.columns[i][0]
    if kind == TAP:
        return family.tap
    if kind == FOOT:
        return family.foot if row_kind == LIVE else None
    if row_kind == "precharge":
        return family.precharge
    if row_kind == LIVE and kind == DUMMY and family.through and i > 0 and p.columns[i - 1][0] == LIVE:
        return family.through
    if row_kind == DUMMY or kind == DUMMY:
        return family.dummy
    return family.live


def feeds(p, i, row_kind):
    """The row nets that the tap strip of column i carries: the wordlines and RGND of a live row
    and PRE_N between live columns, and RWL and RGND from the last dummy to the foot drivers."""
    if p.columns[i][0] != TAP or not 0 < i < len(p.columns) - 1:
        return ()
    left, right = p.columns[i - 1][0], p.columns[i + 1][0]
    if left == right == LIVE:
        return {LIVE: ("WWL", "RWL", "RGND"), "precharge": ("PRE_N",)}.get(row_kind, ())
    if left == DUMMY and right == FOOT and row_kind == LIVE:
        return ("RWL", "RGND")
    return ()


def assemble(lib, fp, p, cells, family=RELEASE_ONE):
    """Instances, row feeds over the tap strips, VDD straps and the guard ring."""
    a = ArrayBuilder(lib, fp, p)
    r = lib.kit.rules

    # instances
    for k, (row_kind, _) in enumerate(p.row_kinds):
        for i, (_, x, _) in enumerate(p.columns):
            name = cell_name(family, p, row_kind, i)
            if name is not None:
                a.place(name, x, k)

    # wordlines, RGND and PRE_N carried over the tap strips that stand between live or precharge
    # cells, or between the last dummy and the foot drivers
    half = fp.track_width // 2
    pre_y = lib.kit.snap((fp.tracks["Q"] + fp.tracks["QB"]) / 2)
    for k, (row_kind, row) in enumerate(p.row_kinds):
        for i, (_, x, _) in enumerate(p.columns):
            for net in feeds(p, i, row_kind):
                if net != "RGND":
                    cy = p.track_y(k, pre_y if net == "PRE_N" else fp.tracks[net])
                    a.box("h", x, cy - half, x + p.tap_width, cy + half)
                elif fp.rgnd is not None:
                    y0, y1 = p.span_y(k, *fp.rgnd)
                    a.box("h", x, y0, x + p.tap_width, y1)

    # a VDD strap down the middle of every tap strip, cut to each VDD rail
    rows = len(p.row_kinds)
    strap = r["h_cut"] + 2 * r["v_cut_enclosure"]
    vdd_boundaries = [b for b in range(rows + 1) if b % 2 == 1]
    edge = lib.kit.snap(fp.rail / 2)
    rail_centre = {b: (edge if b == 0 else rows * fp.height - edge if b == rows else b * fp.height)
                   for b in range(rows + 1)}
    end = r["h_cut"] // 2 + r["v_cut_enclosure_end"]
    straps = []
    for kind, x, _ in p.columns:
        if kind != TAP:
            continue
        cx = x + p.tap_width // 2
        y0 = rail_centre[vdd_boundaries[0]] - end
        y1 = rail_centre[vdd_boundaries[-1]] + end
        straps.append(a.box("v", cx - strap // 2, y0, cx + strap // 2, y1))
        for b in vdd_boundaries:
            a.h_via(cx, rail_centre[b])

    # Every read current of a row leaves through its foot, and the VSS rails reach VSS only
    # through the guard ring's local layer, so straps down the foot column join every VSS rail.
    foot_x = p.foot_x()
    vss_straps = []
    if foot_x is not None:
        vss_boundaries = [b for b in range(rows + 1) if b % 2 == 0]
        pitch = 2 * (strap + r["v_space"])
        first = foot_x + r["v_space"] // 2 + strap // 2
        count = (p.width - r["v_space"] // 2 - strap // 2 - first) // pitch + 1
        for i in range(count):
            cx = lib.kit.snap(first + i * pitch)
            vss_straps.append(a.box("v", cx - strap // 2, rail_centre[vss_boundaries[0]] - end, cx + strap // 2,
                                    rail_centre[vss_boundaries[-1]] + end))
            for b in vss_boundaries:
                a.h_via(cx, rail_centre[b])

    ring = guard_ring(a, fp, p, rail_centre)
    return a, straps, vss_straps, ring


def guard_ring(a, fp, p, rail_centre):
    """A p-tap ring to VSS around the array, joined to every VSS rail at both sides.

    Its inner edge keeps the tap-to-well spacing and the implant's enclosure from the array,
    whose wells reach the left and right sides."""
    lib, r = a.lib, a.rules
    snap = lib.kit.snap
    width = snap(r["cut"] + 2 * r["tap_cut_enclosure"])
    gap = snap(max(r["tap_well_space"], r["well_ndiff_space"], r["diff_space"], r["implant_space"])
               + r["implant_diff_enclosure"])
    x0, y0 = -gap - width, -gap - width
    x1, y1 = p.width + gap + width, p.height + gap + width
    sides = ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1))
    enc = r["implant_diff_enclosure"]
    lw = snap(r["cut"] + 2 * r["local_cut_enclosure_end"])
    for bx0, by0, bx1, by1 in sides:
        a.box("tap", bx0, by0, bx1, by1)
        a.box("pimp", bx0 - enc, by0 - enc, bx1 + enc, by1 + enc)
        cx, cy = (bx0 + bx1) // 2, (by0 + by1) // 2
        if bx1 - bx0 > by1 - by0:
            a.box("local", bx0, cy - lw // 2, bx1, cy + lw // 2)
        else:
            a.box("local", cx - lw // 2, by0, cx + lw // 2, by1)

    # contacts along each side, clear of the corners
    cut, space = r["cut"], r["cut_space"]
    pitch = cut + space
    for horizontal, (bx0, by0, bx1, by1) in zip((True, True, False, False), sides):
        # each side's contacts stop a contact spacing short of the crossing side
        clear = width + space
        start, stop = (bx0 + clear, bx1 - clear) if horizontal else (by0 + clear, by1 - clear)
        count = (stop - start - cut) // pitch + 1
        grid = lib.kit.grid_nm
        offset = start + (stop - start - (count - 1) * pitch - cut) // 2 // grid * grid
        for i in range(count):
            lo = offset + i * pitch
            if horizontal:
                cy = (by0 + by1) // 2
                a.box("diff_cut", lo, cy - cut // 2, lo + cut, cy + cut // 2)
            else:
                cx = (bx0 + bx1) // 2
                a.box("diff_cut", cx - cut // 2, lo, cx + cut // 2, lo + cut)

    # VSS rails carried out to the ring on both sides; on the right they run over the foot
    # column, which is empty in the dummy and precharge rows
    rows = len(p.row_kinds)
    right_start = p.foot_x() if p.foot_x() is not None else p.width
    for b in range(0, rows + 1, 2):
        cy = rail_centre[b]
        ry0, ry1 = (0, fp.rail) if b == 0 else (rows * fp.height - fp.rail, rows * fp.height) if b == rows \
            else (cy - fp.rail, cy + fp.rail)
        left_x, right_x = x0 + width // 2, x1 - width // 2
        half = r["local_cut"] // 2 + r["h_local_cut_enclosure_end"]
        a.box("h", left_x - half, ry0, 0, ry1)
        a.box("h", right_start, ry0, right_x + half, ry1)
        for cx in (left_x, right_x):
            a.local_via(cx, cy)
    return (x0, y0, x1, y1)


def array(lib, fp, cells, rows, cols, name, per_segment=None, family=RELEASE_ONE):
    """Build array cell name in the library; returns its plan and its pins for the labels."""
    foot = cells[family.foot] if family.foot else None
    p = plan(lib, fp, cells[family.live], cells[family.tap], rows, cols, name, per_segment, foot)
    a, straps, vss_straps, ring = assemble(lib, fp, p, cells, family)
    cell = cells[family.live]
    pins = {}
    first_live = next(x for kind, x, _ in p.columns if kind == LIVE)

    # wordlines and RGND on the first live cell of their row
    half = fp.track_width // 2
    for k, (row_kind, row) in enumerate(p.row_kinds):
        if row_kind == LIVE:
            for net in ("WWL", "RWL"):
                cy = p.track_y(k, fp.tracks[net])
                pins[f"{net}[{row}]"] = ("h", (first_live, cy - half, first_live + cell.width, cy + half))
            if foot is not None:
                y0, y1 = p.span_y(k, *fp.rgnd)
                pins[f"RGND[{row}]"] = ("h", (first_live, y0, first_live + cell.width, y1))
        if row_kind == "precharge":
            cy = p.track_y(k, lib.kit.snap((fp.tracks["Q"] + fp.tracks["QB"]) / 2))
            pins["PRE_N"] = ("h", (first_live, cy - half, first_live + cell.width, cy + half))

    # bitlines in the first live row
    y0, y1 = p.row_y(1), p.row_y(2)
    for kind, x, index in p.columns:
        if kind != LIVE:
            continue
        for net in ("WBL", "WBLB", "RBL"):
            bx0, _, bx1, _ = cell.pins[net][1]
            pins[f"{net}[{index}]"] = ("v", (x + bx0, y0, x + bx1, y1))

    pins["VDD"] = straps[len(straps) // 2]
    # VSS sits on a foot column strap where the array has one, beside the feet that sink the reads
    pins["VSS"] = vss_straps[len(vss_straps) // 2] if vss_straps else ("h", (0, 0, p.width, fp.rail))
    return p, pins
