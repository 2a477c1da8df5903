import dataclasses
import itertools

import klayout.db as kdb

from frieze_tile.decoder import (ADDRESSES, DECODERS, DRIVERS, ENABLES, GATES, LOGIC_CELL, PREDECODERS, READ,
                                 WORDLINES, WRITE, gate_roles, gate_sizes, groups, line_net, predecoder_gates,
                                 row_gates)
from frieze_tile.errors import InputError
from frieze_tile.primitives.common import via_landing
from frieze_tile.primitives.logic import levels, logic_cell

TAP = "sram8t_vcg_tap"
# the nets of a predecoder inside a decoder carry the name of its side and group before a colon
INNER = ":"


@dataclasses.dataclass(frozen=True)
class Joint:
    """A place where a net's track is joined: a local cut onto a bar or strap whose metal spans low
    to high ('local'), a cut onto a vertical line ('via'), or the block's edge, where the track
    ends ('edge')."""

    x: int
    kind: str
    low: int = None
    high: int = None


def gate_cells(lib, fp, sizes):
    """The gate cells of the decoders, each drawn by the logic cell generator with the devices of its
    [rowdec] entry."""
    cells = {}
    for name, (role, cell, fingers) in gate_roles(sizes).items():
        try:
            cells[name] = logic_cell(lib, fp, gate_sizes(sizes, role), cell, fingers=fingers, name=name)
        except InputError as err:
            raise InputError(str(err).replace(f"logic.{cell}", f"rowdec.{role}")) from None
    return cells


class Router:
    """Heights of the row's horizontal tracks for the nets of one row, so that no two nets' tracks,
    landings or via pads lie closer than the track layer's spacing."""

    def __init__(self, kit, fp):
        r = kit.rules
        self.rules, self.fp = r, fp
        self.levels = levels(fp, kit)
        self.space = r["h_space"]
        self.half = fp.track_width // 2
        self.local_land = r["local_cut"] // 2 + r["local_via_enclosure_end"]
        self.ends = {"local": r["local_cut"] // 2 + r["h_local_cut_enclosure_end"],
                     "via": r["h_cut"] // 2 + r["h_cut_enclosure_end"], "edge": 0}
        self.pad = (r["h_cut"] // 2 + r["h_cut_enclosure_end"], r["h_cut"] // 2 + r["h_cut_enclosure"])
        self.least = r["h_min_area"]

    def options(self, joints):
        found = []
        for y in self.levels:
            if all(j.kind != "local" or (j.low <= y - self.local_land and y + self.local_land <= j.high)
                   for j in joints):
                found.append(y)
        return found

    def wire(self, joints, y):
        """The track of a net at height y, grown to the layer's least area about its middle."""
        left = min(joints, key=lambda j: j.x)
        right = max(joints, key=lambda j: j.x)
        x0, x1 = left.x - self.ends[left.kind], right.x + self.ends[right.kind]
        need = -(-self.least // (2 * self.half))
        if x1 - x0 < need:
            grow = -(-(need - (x1 - x0)) // 2)
            grow += grow % 5
            if left.kind == "edge":
                x1 += 2 * grow
            elif right.kind == "edge":
                x0 -= 2 * grow
            else:
                x0, x1 = x0 - grow, x1 + grow
        return (x0, y - self.half, x1, y + self.half)

    def shapes(self, joints, y):
        boxes = [self.wire(joints, y)]
        px, py = self.pad
        boxes += [(j.x - px, y - py, j.x + px, y + py) for j in joints if j.kind == "via"]
        return boxes

    def near(self, a, b):
        gap_x = max(a[0] - b[2], b[0] - a[2])
        gap_y = max(a[1] - b[3], b[1] - a[3])
        return max(gap_x, gap_y) < self.space

    def split(self, nets):
        """Each net cut at its vertical lines into stubs, which may take heights of their own because
        the line joins them. A stub is named after its net and its place, as NET|k."""
        found = {}
        for net, joints in nets.items():
            joints = sorted(set(joints), key=lambda j: (j.x, j.kind))
            cuts = [i for i, j in enumerate(joints) if j.kind == "via"]
            if not cuts or len(joints) == 1:
                found[net] = joints
                continue
            bounds = sorted(set([0] + cuts + [len(joints) - 1]))
            stubs = [joints[a:b + 1] for a, b in zip(bounds, bounds[1:])]
            stubs = [stub for stub in stubs if any(j.kind != "via" for j in stub)] or [joints]
            for k, stub in enumerate(stubs):
                found[f"{net}|{k}"] = stub
        return found

    def route(self, nets, fixed=()):
        """{stub: height} for nets {net: [Joint]}, cut into stubs at their vertical lines, clear of the
        boxes in fixed. Stubs of one net may touch."""
        nets = self.split(nets)
        options = {}
        for net, joints in nets.items():
            options[net] = self.options(joints)
            if not options[net]:
                raise ValueError(f"net {net}: no track height reaches all of its joints")
        spans = {net: self.wire(joints, 0) for net, joints in nets.items()}
        order = sorted(nets, key=lambda net: (len(options[net]), spans[net][0] - spans[net][2], net))
        chosen, placed = {}, {}

        def clear(net, y):
            mine = self.shapes(nets[net], y)
            for box in mine:
                if any(self.near(box, other) for other in fixed):
                    return False
                for other_net, boxes in placed.items():
                    if other_net.split("|")[0] != net.split("|")[0] and any(self.near(box, other) for other in boxes):
                        return False
            return True

        def search(i):
            if i == len(order):
                return True
            net = order[i]
            for y in options[net]:
                if clear(net, y):
                    chosen[net], placed[net] = y, self.shapes(nets[net], y)
                    if search(i + 1):
                        return True
                    del chosen[net], placed[net]
            return False

        if not search(0):
            raise ValueError(f"no assignment of the row's {len(self.levels)} track heights joins nets "
                             f"{', '.join(sorted(nets))}")
        return {net: (y, nets[net]) for net, y in chosen.items()}


class Canvas:
    """A block of rows under construction: row cells placed in rows mirrored in y as the live rows
    of an array are (row r mirrored where r is even), and the block's own shapes."""

    def __init__(self, lib, fp, name):
        self.lib, self.fp, self.name = lib, fp, name
        self.kit, self.rules = lib.kit, lib.kit.rules
        self.cell = lib.layout.create_cell(name)

    def mirrored(self, row):
        return row % 2 == 0

    def y(self, row, y):
        base = row * self.fp.height
        return base + (self.fp.height - y if self.mirrored(row) else y)

    def span(self, row, low, high):
        return tuple(sorted((self.y(row, low), self.y(row, high))))

    def box(self, role, x0, y0, x1, y1):
        self.lib.box(self.cell, role, x0, y0, x1, y1)
        return (role, (int(x0), int(y0), int(x1), int(y1)))

    def row_box(self, role, row, x0, low, x1, high):
        """A box given in the unmirrored coordinates of a row."""
        y0, y1 = self.span(row, low, high)
        return self.box(role, x0, y0, x1, y1)

    def place(self, name, x, row):
        sub = self.lib.layout.cell(name)
        if self.mirrored(row):
            trans = kdb.Trans(kdb.Trans.M0, x, (row + 1) * self.fp.height)
        else:
            trans = kdb.Trans(x, row * self.fp.height)
        self.cell.insert(kdb.CellInstArray(sub.cell_index(), trans))

    def local_via(self, row, x, y):
        half = self.rules["local_cut"] // 2
        self.row_box("local_cut", row, x - half, y - half, x + half, y + half)
        self.row_box("local", row, *via_landing(self.rules, x, y))

    def h_via(self, row, x, y, pad):
        r = self.rules
        half = r["h_cut"] // 2
        self.row_box("h_cut", row, x - half, y - half, x + half, y + half)
        self.row_box("h", row, x - pad[0], y - pad[1], x + pad[0], y + pad[1])


@dataclasses.dataclass
class Column:
    """One column of a block: a tap strip, a gate slot, a bus of vertical lines or a predecoder."""

    kind: str
    key: str
    x: int
    width: int
    lines: tuple = ()


class Layout:
    """The shared parts of the decoders' layout: the gate and tap cells and the measures of the
    vertical lines."""

    def __init__(self, lib, fp, sizes):
        self.lib, self.fp, self.kit = lib, fp, lib.kit
        r = self.rules = lib.kit.rules
        self.gates = gate_cells(lib, fp, sizes)
        self.tap = self._tap(sizes)
        self.router = Router(self.kit, fp)
        self.line_width = r["h_cut"] + 2 * r["v_cut_enclosure"]
        # two tracks that end on neighbouring lines at one height keep their spacing
        ends = 2 * self.router.ends["via"] + r["h_space"]
        self.pitch = self.kit.snap(max(self.line_width + r["v_space"], ends))
        self.limit = round(self.kit.latchup_um * 1000)
        self._pins = {}

    def _tap(self, sizes):
        from frieze_tile.grids import technology
        from frieze_tile.primitives.tap import tap
        return tap(self.lib, self.fp, technology(self.lib, self.fp), sizes, name=TAP)

    def bus(self, key, names, x):
        width = len(names) * self.pitch
        return Column("bus", key, x, width, tuple((name, x + self.pitch // 2 + i * self.pitch)
                                                   for i, name in enumerate(names)))

    def pins(self, cell_name, port):
        """The x of a gate's port and the heights that its metal spans there, in the cell's own
        coordinates. An input is its bar in the gap. An output is its strap with the drain columns
        above and below it, which the strap joins, so that its track may lie over either band."""
        key = (cell_name, port)
        if key not in self._pins:
            role, box = self.gates[cell_name].pins[port]
            x0, y0, x1, y1 = box
            if port == "Y":
                region = self.lib.flat_region(cell_name, "local")
                column = region & kdb.Region(kdb.Box(x0, 0, x1, self.fp.height))
                piece = column.interacting(kdb.Region(kdb.Box(*box))).bbox()
                y0, y1 = piece.bottom, piece.top
            self._pins[key] = ((x0 + x1) // 2, y0, y1)
        return self._pins[key]

    def joint(self, cell_name, x0, port):
        x, low, high = self.pins(cell_name, port)
        return Joint(x0 + x, "local", low, high)

    def landings(self, cell_name, port, y):
        """Every place in a gate where a local cut at height y lands on the metal of port, as the x
        of the cut and the box of local metal to add. A column narrower than the cut's landing is
        widened by the landing, and the landing runs on to the port's own metal below or above it
        where that lies within the layer's spacing, so that the widening leaves no notch."""
        r = self.rules
        space = r["local_space"]
        region = self.lib.flat_region(cell_name, "local")
        _, box = self.gates[cell_name].pins[port]
        own = region.interacting(kdb.Region(kdb.Box(*box)))
        x0, y0, x1, y1 = via_landing(r, 0, y)
        band = kdb.Region(kdb.Box(own.bbox().left, y0, own.bbox().right, y1))
        found = []
        for piece in (own & band).each():
            b = piece.bbox()
            if b.height() < y1 - y0:
                continue
            x = self.kit.snap((b.left + b.right) / 2 - self.kit.grid_nm / 2)
            low, high = y0, y1
            column = kdb.Region(kdb.Box(b.left, 0, b.right, self.fp.height))
            for side in (-1, 1):
                edge = y0 if side < 0 else y1
                window = kdb.Box(x + x0, edge - space if side < 0 else edge, x + x1, edge if side < 0 else edge + space)
                near = (own & kdb.Region(window)) - column
                if not near.is_empty():
                    if side < 0:
                        low = near.bbox().bottom
                    else:
                        high = near.bbox().top
            found.append((x, (x + x0, low, x + x1, high)))
        if not found:
            raise ValueError(f"{cell_name}: no place on {port} takes a local cut at y = {y}")
        return sorted(found)

    def with_taps(self, items):
        """Columns from (kind, key, width, lines) items, with a tap strip at both ends and as few
        between them as keep every segment within twice the latch-up distance."""
        tap_w = self.tap.width
        columns, x, segment = [Column("tap", TAP, 0, tap_w)], tap_w, 0
        for kind, key, width, lines in items:
            if segment + width > 2 * self.limit - tap_w:
                columns.append(Column("tap", TAP, x, tap_w))
                x += tap_w
                segment = 0
            if kind == "bus":
                columns.append(self.bus(key, lines, x))
            else:
                columns.append(Column(kind, key, x, width))
            x += width
            segment += width
        columns.append(Column("tap", TAP, x, tap_w))
        return columns, x + tap_w

    def slots(self, names):
        return [("gate", name, self.gates[name].width, ()) for name in names]


def core_items(layout, p, literals, middle):
    """The columns of predecoder p's core, left to right: the address inverters of bits 0 and 1,
    the literal lines, the NAND3, the lines of EN or bit 2, the line inverter and, for bit 2, its
    address inverter."""
    address, nand, line = GATES["address"], GATES["predecode"], GATES["line"]
    items = [("gate", "left", layout.gates[address].width, ()), ("bus", "literals", len(literals) * layout.pitch,
                                                                  literals),
             ("gate", "nand", layout.gates[nand].width, ()), ("bus", "middle", len(middle) * layout.pitch, middle),
             ("gate", "line", layout.gates[line].width, ())]
    if p.bits > 2:
        items.append(("gate", "right", layout.gates[address].width, ()))
    return items


def place_core(layout, items, x):
    """Columns of a predecoder core from its items, starting at x."""
    columns = []
    for kind, key, width, lines in items:
        columns.append(layout.bus(key, lines, x) if kind == "bus" else Column(kind, key, x, width))
        x += width
    return columns


SLOT_CELL = {"left": GATES["address"], "right": GATES["address"], "nand": GATES["predecode"], "line": GATES["line"]}


def core_row(layout, p, columns, k, prefix, out):
    """Gates and nets of row k of a predecoder core. out is the joint where the row's line leaves."""
    by_key = {c.key: c for c in columns}
    lines = {name: x for c in columns if c.kind == "bus" for name, x in c.lines}
    placed, nets = [], {}
    for gate in predecoder_gates(p)[k]:
        column = by_key[gate.slot]
        cell = SLOT_CELL[gate.slot]
        placed.append((cell, column.x))
        for port, net in gate.nets.items():
            nets.setdefault(prefix + net, []).append(layout.joint(cell, column.x, port))
    for net in list(nets):
        bare = net[len(prefix):]
        if bare in lines:
            nets[net].append(Joint(lines[bare], "via"))
    nets[prefix + f"P{k}"].append(out)
    return placed, nets


def core_orders(p):
    """Orders of the literal lines of bits 0 and 1 and of the middle lines to try, the first first."""
    literals = ["A0", "A0B", "A1", "A1B"]
    middle = ["EN"] if p.enable else ["A2B", "A2"]
    for order in itertools.permutations(literals):
        for mid in itertools.permutations(middle):
            yield list(order), list(mid)


class Drawing:
    """Rows of gates, vertical lines and routed tracks, drawn into a canvas."""

    def __init__(self, layout, canvas, columns, width, rows):
        self.layout, self.canvas, self.columns, self.width, self.rows = layout, canvas, columns, width, rows
        self.fp = layout.fp

    def frame(self):
        """Tap strips in every row, and rails and well across the block, so that the bus columns
        carry them too."""
        fp, c = self.fp, self.canvas
        for row in range(self.rows):
            for column in self.columns:
                if column.kind == "tap":
                    c.place(TAP, column.x, row)
            c.row_box("h", row, 0, 0, self.width, fp.rail)
            c.row_box("h", row, 0, fp.height - fp.rail, self.width, fp.height)
            c.row_box("well", row, 0, fp.well_y, self.width, fp.height)

    def straps(self):
        """A VSS and a VDD strap of the vertical layer over every tap strip, cut to each rail."""
        fp, c, r = self.fp, self.canvas, self.layout.rules
        height = self.rows * fp.height
        edge = self.layout.kit.snap(fp.rail / 2)
        # row 0 is mirrored, so its bottom rail is VDD
        rails = {"VDD": [], "VSS": []}
        for k in range(self.rows + 1):
            y = edge if k == 0 else height - edge if k == self.rows else k * fp.height
            rails["VDD" if k % 2 == 0 else "VSS"].append(y)
        half = r["h_cut"] // 2
        side, end = r["v_cut_enclosure"], r["v_cut_enclosure_end"]
        offset = self.layout.kit.snap((2 * (half + side) + r["v_space"]) / 2)
        found = {"VDD": [], "VSS": []}
        for column in self.columns:
            if column.kind != "tap":
                continue
            middle = column.x + column.width // 2
            for net, cx in (("VSS", middle - offset), ("VDD", middle + offset)):
                ys = rails[net]
                found[net].append(c.box("v", cx - half - side, min(ys) - half - end, cx + half + side,
                                        max(ys) + half + end))
                for cy in ys:
                    c.box("h_cut", cx - half, cy - half, cx + half, cy + half)
        return found

    def line(self, x, first, last):
        """A vertical line at x over rows first to last, ending half a spacing inside them."""
        r, fp = self.layout.rules, self.fp
        half = self.layout.line_width // 2
        return self.canvas.box("v", x - half, first * fp.height + r["v_space"] // 2, x + half,
                               (last + 1) * fp.height - r["v_space"] // 2)

    def draw_row(self, row, placed, nets, fixed=()):
        """Gates placed as (cell, x), and nets {net: [Joint]} routed and drawn; fixed holds tracks
        drawn already, as (net, height, x0, x1, joints)."""
        c, router = self.canvas, self.layout.router
        for cell, x in placed:
            c.place(cell, x, row)
        obstacles = []
        for net, y, x0, x1, joints in fixed:
            obstacles.append((x0, y - router.half, x1, y + router.half))
            c.row_box("h", row, x0, y - router.half, x1, y + router.half)
            for x, landing in joints:
                c.local_via(row, x, y)
                c.row_box("local", row, *landing)
        heights = router.route(nets, obstacles)
        tracks = {}
        for net, (y, joints) in heights.items():
            x0, y0, x1, y1 = router.wire(joints, y)
            tracks[net] = c.row_box("h", row, x0, y0, x1, y1)
            for j in joints:
                if j.kind == "local":
                    c.local_via(row, j.x, y)
                elif j.kind == "via":
                    c.h_via(row, j.x, y, router.pad)
        return heights, tracks


def predecoder_core(layout, p):
    """The columns of predecoder p's core at x = 0, with the first order of its lines under which
    every row routes, and the core's width."""
    for literals, middle in core_orders(p):
        items = core_items(layout, p, literals, middle)
        columns = place_core(layout, items, 0)
        width = sum(item[2] for item in items)
        try:
            for k in range(p.lines):
                _, nets = core_row(layout, p, columns, k, "", Joint(width, "edge"))
                layout.router.route(nets)
        except ValueError:
            continue
        return columns, width
    raise ValueError(f"{p.name}: no order of its lines lets every row route")


def shifted(columns, dx):
    return [dataclasses.replace(c, x=c.x + dx, lines=tuple((n, x + dx) for n, x in c.lines)) for c in columns]


def predecoder(layout, p):
    """Predecoder p as a block: its core between two tap strips, one row for each line. Returns the
    block's cell and its pins."""
    fp = layout.fp
    core, core_width = predecoder_core(layout, p)
    tap_w = layout.tap.width
    columns = [Column("tap", TAP, 0, tap_w)] + shifted(core, tap_w) + [Column("tap", TAP, tap_w + core_width, tap_w)]
    width = core_width + 2 * tap_w
    canvas = Canvas(layout.lib, fp, p.name)
    drawing = Drawing(layout, canvas, columns, width, p.lines)
    drawing.frame()
    pins = {}
    for k in range(p.lines):
        placed, nets = core_row(layout, p, columns, k, "", Joint(width, "edge"))
        heights, tracks = drawing.draw_row(k, placed, nets)
        _, (x0, y0, x1, y1) = tracks[f"P{k}"]
        pins[f"P[{k}]"] = ("h", (width - tap_w, y0, x1, y1))
    for column in columns:
        for name, x in column.lines:
            box = drawing.line(x, 0, p.lines - 1)
            if name in ("A0", "A1", "A2"):
                pins[f"A[{name[1]}]"] = box
            elif name == "EN":
                pins["EN"] = box
    straps = drawing.straps()
    pins["VDD"] = straps["VDD"][0]
    pins["VSS"] = straps["VSS"][0]
    return width, pins


def decoder(layout, d):
    """Decoder d as a block: in every row a column of predecoder cores, the write decoder's lines,
    select NAND2 and driver, then the read decoder's, with tap strips among them. The cores stand
    over each other in the first column, the write decoder's two predecoders from the bottom, then
    the read decoder's. Each driver's output lands on its row's wordline track, which runs to the
    block's right side."""
    fp = layout.fp
    stacked = []
    start = 0
    for side in (WRITE, READ):
        for group, (p, first) in enumerate(groups(d)):
            stacked.append((side, group, p, first, start))
            start += p.lines
    if start > d.rows:
        raise ValueError(f"{d.name}: its predecoders need {start} rows and it has {d.rows}")
    cores = {p.name: predecoder_core(layout, p) for _, _, p, _, _ in stacked}
    core_width = max(width for _, width in cores.values())

    items = [("core", "cores", core_width, ())]
    for side in (WRITE, READ):
        names = [line_net(side, g, k) for g, (p, _) in enumerate(groups(d)) for k in range(p.lines)]
        items.append(("bus", f"{side}bus", len(names) * layout.pitch, tuple(names)))
        items += [(kind, f"{side}{key}", width, lines) for kind, key, width, lines
                  in layout.slots([GATES["select"], *DRIVERS])]
    columns, width = layout.with_taps(items)
    by_key = {c.key: c for c in columns}
    bus_x = {name: x for c in columns if c.kind == "bus" for name, x in c.lines}

    canvas = Canvas(layout.lib, fp, d.name)
    drawing = Drawing(layout, canvas, columns, width, d.rows)
    drawing.frame()
    pins = {}
    slot_of = {GATES["select"]: "select", **{name: f"driver{i + 1}" for i, name in enumerate(DRIVERS)}}
    for row in range(d.rows):
        placed, nets, fixed = [], {}, []
        for side in (WRITE, READ):
            for gate in row_gates(d, side, row):
                column = by_key[f"{side}{gate.cell}"]
                placed.append((gate.cell, column.x))
                for port, net in gate.nets.items():
                    if net.startswith(WORDLINES[side]):
                        continue
                    nets.setdefault(net, []).append(layout.joint(gate.cell, column.x, port))
            for net in (row_gates(d, side, row)[0].nets["A"], row_gates(d, side, row)[0].nets["B"]):
                nets[net].append(Joint(bus_x[net], "via"))
            driver = by_key[f"{side}{DRIVERS[-1]}"]
            y = fp.tracks[WORDLINES[side]]
            joints = [(driver.x + x, (driver.x + bx0, by0, driver.x + bx1, by1))
                      for x, (bx0, by0, bx1, by1) in layout.landings(DRIVERS[-1], "Y", y)]
            start_x = joints[0][0] - layout.router.ends["local"]
            fixed.append((f"{WORDLINES[side]}[{row}]", y, start_x, width, joints))
        for side, group, p, first, start_row in stacked:
            if start_row <= row < start_row + p.lines:
                k = row - start_row
                core = shifted(cores[p.name][0], by_key["cores"].x)
                prefix = f"{side}{group}{INNER}"
                out = Joint(bus_x[line_net(side, group, k)], "via")
                core_placed, core_nets = core_row(layout, p, core, k, prefix, out)
                placed += core_placed
                own = core_nets.pop(prefix + f"P{k}")
                core_nets[line_net(side, group, k)] = own
                for net, joints in core_nets.items():
                    nets.setdefault(net, []).extend(joints)
        drawing.draw_row(row, placed, nets, fixed)
        for side in (WRITE, READ):
            y = fp.tracks[WORDLINES[side]]
            last = columns[-1]
            pins[f"{WORDLINES[side]}[{row}]"] = canvas.row_box("h", row, last.x, y - layout.router.half, width,
                                                               y + layout.router.half)

    # the predecoded lines down the whole block, and each core's own lines over its rows
    for name, x in bus_x.items():
        drawing.line(x, 0, d.rows - 1)
    # both predecoders of a side take its enable where both have one, on one line over both
    enables = {}
    for side, group, p, first, start_row in stacked:
        core = shifted(cores[p.name][0], by_key["cores"].x)
        for column in core:
            for name, x in column.lines:
                if name == "EN":
                    enables.setdefault((side, x), []).append((start_row, start_row + p.lines - 1))
                    continue
                box = drawing.line(x, start_row, start_row + p.lines - 1)
                if name in ("A0", "A1", "A2"):
                    pins[f"{ADDRESSES[side]}[{first + int(name[1])}]"] = box
    for (side, x), spans in enables.items():
        if ENABLES[side] in pins:
            raise ValueError(f"{d.name}: the predecoders of {side} have their enable lines at different places")
        pins[ENABLES[side]] = drawing.line(x, min(a for a, _ in spans), max(b for _, b in spans))
    straps = drawing.straps()
    pins["VDD"] = straps["VDD"][len(straps["VDD"]) // 2]
    pins["VSS"] = straps["VSS"][len(straps["VSS"]) // 2]
    return width, pins


def build_all(lib, fp, sizes, names):
    """The predecoders and decoders named, with their widths and pins, in lib."""
    layout = Layout(lib, fp, sizes)
    found = {}
    for name in names:
        if name in PREDECODERS:
            found[name] = predecoder(layout, PREDECODERS[name])
        else:
            found[name] = decoder(layout, DECODERS[name])
    return layout, found
