import dataclasses

import klayout.db as kdb

from frieze_tile.devices import mos
from frieze_tile.errors import InputError
from frieze_tile.grids import technology
from frieze_tile.netlist import (LOGIC_PORTS, LOGIC_ROW_COUNT, LOGIC_ROWS, PAIRED, ROW_GROUPS, SUPPLIES,
                                 logic_name, logic_stages, row_kinds, row_pin, stage_net)
from frieze_tile.primitives.common import Builder, landing_width, margins, via_landing
from frieze_tile.primitives.precharge import threshold_keepout

OUTPUT = "Y"


@dataclasses.dataclass
class Pin:
    """Where a net can be reached in the gap: a local bar or strap at x from y0 to y1."""

    net: str
    x: int
    y0: int
    y1: int
    box: tuple


@dataclasses.dataclass
class Stage:
    """One static gate of a cell, placed with its diffusion's left edge at x."""

    prefix: str
    regions: tuple
    gates: tuple
    nets: dict
    nfet: object
    pfet: object
    x: int = 0

    def net(self, name):
        return stage_net(self.prefix, self.nets, name)

    def inputs(self):
        """Each input of the stage with the indices of its gates, left to right."""
        found = {}
        for i, name in enumerate(self.gates):
            found.setdefault(name, []).append(i)
        return found

    def outputs(self):
        n, p = self.regions
        return [k for k in range(len(n)) if OUTPUT in (n[k], p[k])]


class Geometry:
    """Heights and offsets that every stage of one cell shares, from the kit's rules and the
    cell's devices. nfets stand at the bottom of their band and pfets at the top of theirs, so
    that the gap between them, where the gate contacts and the input bars lie, is as high as the
    row allows."""

    def __init__(self, lib, fp, sizes, cell, nfet, pfet):
        kit, r = lib.kit, lib.kit.rules
        self.kit, self.rules = kit, r
        entry = sizes.logic[cell]
        where = f"sizes file {sizes.path}: logic.{cell}"
        self.y_n = fp.n_bottom
        n_limit = min(fp.implant_n_top - r["implant_diff_enclosure"],
                      fp.well_y - max(r["well_ndiff_space"], r["buried_ndiff_space"]))
        if self.y_n + nfet.height > n_limit:
            raise InputError(f"{where}.nfet.w_um = {entry.nfet.w / 1000:g} um is wider than the "
                             f"{(n_limit - self.y_n) / 1000:g} um that the nfet band holds")
        p_top = min(fp.height - r["well_pdiff_enclosure"],
                    fp.height - r["poly_space"] // 2 - (pfet.poly_top - pfet.height))
        role = kit.mos[entry.pfet_kind].threshold
        if role is not None:
            layer, gate = threshold_keepout(r, role)
            p_top = min(p_top, fp.height - gate, kit.snap(fp.height - layer - (pfet.threshold[3] - pfet.height)))
        self.y_p = p_top - pfet.height
        if self.y_p < fp.p_bottom:
            raise InputError(f"{where}.pfet.w_um = {entry.pfet.w / 1000:g} um is wider than the "
                             f"{(p_top - fp.p_bottom) / 1000:g} um that the pfet band holds")
        self.threshold = role

        # the gap: input bars and straps above the nfet columns, and the output joiner below
        # the pfet columns
        n_column_top = self.y_n + max(c[3] for c in nfet.columns)
        p_column_bottom = self.y_p + min(c[1] for c in pfet.columns)
        self.n_column_top, self.p_column_bottom = n_column_top, p_column_bottom
        self.zone_lo = n_column_top + r["local_space"]
        self.joiner = (p_column_bottom - r["local_space"] - r["local_width"], p_column_bottom - r["local_space"])
        self.zone_hi = self.joiner[0] - r["local_space"]

        half_cut = r["cut"] // 2
        self.poly_pad = (half_cut + r["cut_poly_enclosure"], half_cut + r["cut_poly_enclosure_end"])
        local_pad = half_cut + r["local_cut_enclosure_end"]
        n_top, p_bottom = self.y_n + nfet.height, self.y_p
        low = max(n_top + r["poly_cut_diff_space"] + half_cut, n_top + r["poly_diff_space"] + self.poly_pad[1],
                  self.zone_lo + local_pad)
        high = min(p_bottom - r["poly_cut_pdiff_space"] - half_cut, p_bottom - r["poly_diff_space"] - self.poly_pad[1],
                   self.zone_hi - local_pad)
        if low > high:
            raise InputError(f"{where}: nfets of {entry.nfet.w / 1000:g} um and pfets of {entry.pfet.w / 1000:g} um "
                             f"leave no room for the gate contacts between the bands of the "
                             f"{fp.height / 1000:g} um row")
        self.contact_y = kit.snap((low + high) / 2)

        # a cut's landing on a bar or a strap, and how far a gate contact moves left of its gate
        # so that its bar clears a landing on a strap on the gate's right, and its landing the
        # strap. Two landings side by side never share a height, because the tracks that they
        # land would lie closer than the track spacing.
        landing = via_landing(r, 0, 0)
        self.landing = (landing[2], landing[3])
        pitch = nfet.gates[1][0] - nfet.gates[0][0] if len(nfet.gates) > 1 else None
        half_pitch = (nfet.columns[1][0] + nfet.columns[1][2]) // 2 - (nfet.gates[0][0] + nfet.gates[0][1]) // 2
        column_half = (nfet.columns[0][2] - nfet.columns[0][0]) // 2
        bar_half = r["local_width"] // 2
        apart = half_pitch - max(column_half + self.landing[0], self.landing[0] + bar_half)
        self.shift = kit.snap(max(0, r["local_space"] - apart))
        if pitch is not None and self.poly_pad[0] + self.shift + r["poly_space"] > pitch - (nfet.gates[0][1] - nfet.gates[0][0]) // 2:
            raise ValueError(f"{kit.name}: a gate contact moved {self.shift} nm off its gate comes within the poly "
                             f"spacing of the gate on its left")
        self.bar_half = bar_half


def devices(lib, sizes, cell, gates):
    entry = sizes.logic[cell]
    n, p = entry.nfet, entry.pfet
    nfet = mos(lib, "nfet", n.w, [n.l] * gates, [True] * (gates + 1))
    pfet = mos(lib, entry.pfet_kind, p.w, [p.l] * gates, [True] * (gates + 1))
    if nfet.gates != pfet.gates or [c[0::2] for c in nfet.columns] != [c[0::2] for c in pfet.columns]:
        raise ValueError(f"{lib.kit.name}: the nfet and pfet of logic.{cell} differ in x, so their gates "
                         f"cannot run straight across both bands")
    return nfet, pfet


def absolute(box, x, y):
    x0, y0, x1, y1 = box
    return (x + x0, y + y0, x + x1, y + y1)


def centre(box):
    return (box[0] + box[2]) // 2


class StageDrawing:
    """The shapes of one stage relative to its diffusion's left edge, and its pins."""

    def __init__(self, geo, stage):
        self.geo, self.stage = geo, stage
        n, p = stage.regions
        # a contact moves left of its gate, so no strap may cross the gap on that side
        for i in self.contacted():
            if n[i] == OUTPUT:
                raise ValueError(f"stage {stage.prefix or 'of one gate'}: an output strap stands left of the "
                                 f"contact of input {stage.gates[i]}")
        outputs = stage.outputs()
        if len(outputs) == 1 and not (n[outputs[0]] == p[outputs[0]] == OUTPUT):
            raise ValueError("a stage with one output region needs it in both bands")
        self.outputs = outputs

    def contacted(self):
        """The gate that carries each input's contact: its leftmost."""
        return {indices[0]: name for name, indices in self.stage.inputs().items()}

    def gate_x(self, i):
        g0, g1 = self.stage.nfet.gates[i]
        return (g0 + g1) // 2

    def bar_x(self, i):
        return self.gate_x(i) - self.geo.shift

    def column(self, band, k):
        dev = self.stage.nfet if band == "n" else self.stage.pfet
        y = self.geo.y_n if band == "n" else self.geo.y_p
        return absolute(dev.columns[k], 0, y)

    def strap(self, k):
        """The local strap of output region k, as a box relative to the stage."""
        n, p = self.stage.regions
        geo = self.geo
        x0, _, x1, _ = self.column("n", k)
        bottom = geo.n_column_top if n[k] == OUTPUT else geo.joiner[0]
        top = geo.p_column_bottom if p[k] == OUTPUT else geo.joiner[1]
        return (x0, bottom, x1, top)

    def reach(self, k):
        """The heights of the output metal at region k: its strap with the columns it joins."""
        n, p = self.stage.regions
        bottom = self.column("n", k)[1] if n[k] == OUTPUT else self.geo.joiner[0]
        top = self.column("p", k)[3] if p[k] == OUTPUT else self.geo.joiner[1]
        return bottom, top

    def extents(self):
        """Leftmost and rightmost x of the stage's shapes by layer, relative to its left edge."""
        geo, r = self.geo, self.geo.rules
        nfet = self.stage.nfet
        land = max(landing_width(r) // 2, geo.landing[0])
        columns = [centre(c) for c in nfet.columns]
        bars = [self.bar_x(i) for i in self.contacted()]
        local = (min(min(columns) - land, min(bars) - max(geo.bar_half, geo.landing[0])),
                 max(columns[-1] + land, max(c[2] for c in nfet.columns)))
        poly = (min(nfet.gates[0][0], min(bars) - geo.poly_pad[0]), nfet.gates[-1][1])
        found = {"diff": (0, nfet.width), "poly": poly, "local": local}
        if self.stage.pfet.threshold is not None:
            found["threshold"] = (self.stage.pfet.threshold[0], self.stage.pfet.threshold[2])
        return found


def draw_stage(b, geo, drawing):
    """Devices, supply drops, gate lines, contacts and output straps of one placed stage; returns
    its pins in the gap."""
    stage, r = drawing.stage, geo.rules
    x = stage.x
    b.place(stage.nfet.name, x, geo.y_n)
    b.place(stage.pfet.name, x, geo.y_p)
    n, p = stage.regions
    pins = []

    # supply regions to their rails; the stack's inner nodes keep the local layer's least area
    for band, regions, rail in (("n", n, "VSS"), ("p", p, "VDD")):
        for k, name in enumerate(regions):
            box = absolute(drawing.column(band, k), x, 0)
            if name == rail:
                b.rail_drop(box, rail)
            elif name != OUTPUT:
                b.min_area(box, "x")

    # gate lines across the gap
    for g0, g1 in stage.nfet.gates:
        b.rect("poly", x + g0, geo.y_n + stage.nfet.poly_top, x + g1, geo.y_p + stage.pfet.poly_bottom)

    # one contact for each input, left of its leftmost gate, and a poly bridge to its other gates
    cy = geo.contact_y
    contacts = []
    for i, name in sorted(drawing.contacted().items()):
        indices = stage.inputs()[name]
        if indices != list(range(indices[0], indices[-1] + 1)):
            raise ValueError(f"input {name} of a stage has gates that another input's gates separate")
        bx = x + drawing.bar_x(i)
        b.poly_contact(bx, cy, "y", "y")
        if len(indices) > 1:
            half = r["cut"] // 2 + r["cut_poly_enclosure"]
            b.rect("poly", bx, cy - half, x + stage.nfet.gates[indices[-1]][1], cy + half)
        box = b.rect("local", bx - geo.bar_half, geo.zone_lo, bx + geo.bar_half, geo.zone_hi)[1]
        pins.append(Pin(stage.net(name), bx, geo.zone_lo, geo.zone_hi, box))
        contacts.append(bx)
    if "npc" in b.kit.layers and len(contacts) > 1:
        # the nitride openings of neighbouring contacts lie closer than their spacing, so one
        # opening covers the row
        e = r["cut"] // 2 + r["npc_enclosure"]
        b.rect("npc", contacts[0] - e, cy - e, contacts[-1] + e, cy + e)

    # output straps, joined below the pfets where the output has more than one region; the last
    # strap is the output's pin
    for k in drawing.outputs:
        box = b.rect("local", *absolute(drawing.strap(k), x, 0))[1]
    bottom, top = drawing.reach(drawing.outputs[-1])
    pins.append(Pin(stage.net(OUTPUT), centre(box), bottom, top, box))
    if len(drawing.outputs) > 1:
        first, last = drawing.column("n", drawing.outputs[0]), drawing.column("n", drawing.outputs[-1])
        b.rect("local", x + first[0], geo.joiner[0], x + last[2], geo.joiner[1])
    return pins


def levels(fp, kit):
    """Heights of the row's horizontal tracks that lie clear of the rails, on the pitch of its named tracks."""
    r = kit.rules
    pitch = fp.track_width + r["h_space"]
    low = fp.rail + r["h_rail_space"] + fp.track_width // 2
    high = fp.height - fp.rail - r["h_rail_space"] - fp.track_width // 2
    anchor = fp.tracks["Q"]
    first = anchor - ((anchor - low) // pitch) * pitch
    return list(range(first, high + 1, pitch))


def reachable(pin, heights, landing):
    return [y for y in heights if pin.y0 <= y - landing and y + landing <= pin.y1]


def route(nets, heights, landing, extension, space):
    """One track height for each net, so that every pin of the net reaches it and nets that share a
    height lie a track spacing apart along it. Returns {net: height}."""
    options = {}
    for net, pins in nets.items():
        common = set(heights)
        for pin in pins:
            common &= set(reachable(pin, heights, landing))
        if not common:
            raise ValueError(f"net {net}: no track height reaches all of its pins")
        options[net] = sorted(common)
    spans = {net: (min(p.x for p in pins) - extension, max(p.x for p in pins) + extension)
             for net, pins in nets.items()}
    order = sorted(nets, key=lambda net: (len(options[net]), spans[net][0] - spans[net][1]))
    chosen = {}

    def clear(net, height):
        x0, x1 = spans[net]
        return all(spans[other][1] + space <= x0 or x1 + space <= spans[other][0]
                   for other, h in chosen.items() if h == height)

    def search(i):
        if i == len(order):
            return True
        net = order[i]
        for height in options[net]:
            if clear(net, height):
                chosen[net] = height
                if search(i + 1):
                    return True
                del chosen[net]
        return False

    if not search(0):
        raise ValueError(f"no assignment of {len(heights)} track heights joins nets {', '.join(sorted(nets))}")
    return chosen


def logic_cell(lib, fp, sizes, cell, fingers=None, name=None):
    """A logic cell of the periphery, one row high on the floorplan fp of the VCG cells.

    The cell is a row of static gates. Each gate line runs straight from its nfet up to its pfet,
    and each input is contacted in the gap between the bands, left of its leftmost gate, where a
    local bar carries it over the gap's height. Outputs are local straps at the right of a gate,
    joined below the pfets. Gates of one cell are joined by horizontal tracks of the row's track
    layer, landed by local cuts on the bars and straps."""
    entry = sizes.logic[cell]
    fingers = entry.fingers if fingers is None else fingers
    name = name or logic_name(sizes, cell, fingers)
    kit, r = lib.kit, lib.kit.rules

    stages = []
    for prefix, (n_regions, p_regions, gates), nets in logic_stages(cell, fingers):
        nfet, pfet = devices(lib, sizes, cell, len(gates))
        stages.append(Stage(prefix, (n_regions, p_regions), gates, nets, nfet, pfet))
    geo = Geometry(lib, fp, sizes, cell, stages[0].nfet, stages[0].pfet)
    cell_fp = dataclasses.replace(fp, p_bottom=geo.y_p)
    grids = technology(lib, cell_fp)
    b = Builder(lib, cell_fp, grids, name)
    drawings = [StageDrawing(geo, stage) for stage in stages]

    # stages left to right, each layer keeping its spacing to the stage before
    p_margin = margins(r)[1]
    space = {"diff": r["diff_space"], "poly": r["poly_space"], "local": r["local_space"], "threshold": 0}
    keepout = {"diff": p_margin, "poly": r["poly_space"] // 2, "local": r["local_space"] // 2}
    gate_keepout = 0
    if geo.threshold is not None:
        keepout["threshold"], gate_keepout = threshold_keepout(r, geo.threshold)
    first = drawings[0].extents()
    x = max([keepout[layer] - first[layer][0] for layer in keepout] + [gate_keepout - stages[0].nfet.gates[0][0]])
    right = {}
    for drawing in drawings:
        ext = drawing.extents()
        if right:
            x = max(right[layer] + space[layer] - ext[layer][0] for layer in ext)
        drawing.stage.x = kit.snap(x)
        right = {layer: drawing.stage.x + span[1] for layer, span in ext.items()}
    width = kit.snap(max([right[layer] + keepout[layer] for layer in keepout]
                         + [drawings[-1].stage.x + stages[-1].nfet.gates[-1][1] + gate_keepout]))

    b.frame(width, nfets=True, pfets=True)
    pins = []
    for drawing in drawings:
        pins += draw_stage(b, geo, drawing)
    if geo.threshold is not None:
        boxes = [absolute(s.pfet.threshold, s.x, geo.y_p) for s in stages]
        b.rect(geo.threshold, boxes[0][0], min(box[1] for box in boxes), boxes[-1][2], max(box[3] for box in boxes))

    # nets that more than one pin reaches, on the row's tracks
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    joined = {net: found for net, found in nets.items() if len(found) > 1}
    if joined:
        extension = r["local_cut"] // 2 + r["h_local_cut_enclosure_end"]
        try:
            heights = route(joined, levels(fp, kit), geo.landing[1], extension, r["h_space"])
        except ValueError as err:
            raise InputError(f"sizes file {sizes.path}: logic.{cell} of {fingers} finger{'s' if fingers > 1 else ''} "
                             f"cannot join its gates on the row's tracks between bands of its nfets and pfets, "
                             f"since {err}") from None
        half = fp.track_width // 2
        for net, height in sorted(heights.items()):
            xs = [pin.x for pin in joined[net]]
            b.rect("h", min(xs) - extension, height - half, max(xs) + extension, height + half)
            for x_pin in xs:
                b.local_via(x_pin, height)

    # a port is the first bar of an input and the last strap of an output
    for port in LOGIC_PORTS[cell]:
        if port in SUPPLIES:
            continue
        found = nets.get(port)
        if not found:
            raise ValueError(f"{name}: port {port} has no pin")
        pin = found[-1] if port in (OUTPUT, "Q") else found[0]
        b.pins[port] = ("local", pin.box)
    out = b.finish()
    out.ports = LOGIC_PORTS[cell]
    out.directions = {port: "OUTPUT" if port in (OUTPUT, "Q") else "INPUT"
                      for port in LOGIC_PORTS[cell] if port not in SUPPLIES}
    return out


def row_groups(kit, cells):
    """The groups of the rows block: two flip-flops side by side join them where each lies within
    the latch-up distance of the tap strip at its end, which a flip-flop wider than that distance
    does not (sky130A)."""
    if cells["dff"].width * kit.dbu_um <= kit.latchup_um:
        return ROW_GROUPS + (PAIRED,)
    return ROW_GROUPS


def row_slots(cells, groups):
    """The cells of a row of the rows block as (kind, x), the tap strips included, and its width."""
    slots, x = [], 0
    for kind in row_kinds(groups):
        slots.append((kind, x))
        x += cells[kind].width
    return slots, x


def logic_rows(lib, fp, cells, groups, name=LOGIC_ROWS):
    """LOGIC_ROW_COUNT rows of the logic cells in groups, each row mirrored in y on the one below,
    so that they share their rails as the array's rows do. cells maps inv, nand2, nand3, dff and
    tap to their cells. Each row's pins are named after its row and slot. Over every tap strip a
    strap of the vertical layer joins the VSS rails and another the VDD rails."""
    r = lib.kit.rules
    top = lib.layout.create_cell(name)
    slots, width = row_slots(cells, groups)
    pins = {}
    for row in range(LOGIC_ROW_COUNT):
        mirrored = row % 2 == 1
        y = row * fp.height
        for i, (kind, x) in enumerate(slots):
            cell = cells[kind]
            sub = lib.layout.cell(cell.name)
            trans = kdb.Trans(kdb.Trans.M0, x, y + fp.height) if mirrored else kdb.Trans(x, y)
            top.insert(kdb.CellInstArray(sub.cell_index(), trans))
            if kind == "tap":
                continue
            for port in cell.ports:
                if port in SUPPLIES:
                    continue
                role, (x0, y0, x1, y1) = cell.pins[port]
                y0, y1 = (y + fp.height - y1, y + fp.height - y0) if mirrored else (y + y0, y + y1)
                pins[row_pin(row, i, port)] = (role, (x + x0, y0, x + x1, y1))

    # rail straps: a rail's cut sits at its middle, or halfway into a rail at the block's edge
    height = LOGIC_ROW_COUNT * fp.height
    edge = lib.kit.snap(fp.rail / 2)
    rails = {"VSS": [], "VDD": []}
    for k in range(LOGIC_ROW_COUNT + 1):
        rails["VSS" if k % 2 == 0 else "VDD"].append(edge if k == 0 else height - edge if k == LOGIC_ROW_COUNT
                                                     else k * fp.height)
    half = r["h_cut"] // 2
    side, end = r["v_cut_enclosure"], r["v_cut_enclosure_end"]
    offset = lib.kit.snap((2 * (half + side) + r["v_space"]) / 2)
    for kind, x in slots:
        if kind != "tap":
            continue
        middle = x + cells["tap"].width // 2
        for net, cx in (("VSS", middle - offset), ("VDD", middle + offset)):
            ys = rails[net]
            lib.box(top, "v", cx - half - side, min(ys) - half - end, cx + half + side, max(ys) + half + end)
            for cy in ys:
                lib.box(top, "h_cut", cx - half, cy - half, cx + half, cy + half)
    pins["VDD"] = ("h", (0, fp.height - fp.rail, width, fp.height))
    pins["VSS"] = ("h", (0, 0, width, fp.rail))
    return width, pins
