from frieze_tile.primitives import rstack, tap, wpair, xhalf
from frieze_tile.primitives.common import Builder, shift

CELL_PORTS = ("WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS", "Q", "QB")
VCG_CELL_PORTS = ("WWL", "RWL", "RGND", "WBL", "WBLB", "RBL", "VDD", "VSS", "Q", "QB")


DUMMY_PORTS = ("WBL", "WBLB", "RBL", "VDD", "VSS")
THROUGH_PORTS = ("RWL", "RGND", "WBL", "WBLB", "RBL", "VDD", "VSS")


def primitives(lib, fp, grids, sizes, prefix="sram8t"):
    """The row cells that the bitcell and the tap strip are made of, named after prefix."""
    return {
        "xhalf": xhalf(lib, fp, grids, sizes, name=f"{prefix}_xhalf"),
        "wpair": wpair(lib, fp, grids, sizes, name=f"{prefix}_wpair"),
        "rstack": rstack(lib, fp, grids, sizes, name=f"{prefix}_rstack"),
        "rstack_short": rstack(lib, fp, grids, sizes, name=f"{prefix}_rstack_short", reach=False),
        "tap": tap(lib, fp, grids, sizes, name=f"{prefix}_tap"),
    }


def bitcell(lib, fp, grids, prims, name="sram8t_cell", dummy=False, through=False):
    """The 8T cell: xhalf, wpair, xhalf mirrored, then the read stack, left to right.

    Q joins the left half's drain to AXL in the first routing layer and reaches the right
    half's gate on the Q track. QB joins AXR to the right half's drain and reaches the left
    half's gate and RDG on the QB track.

    The dummy is the same cell with WWL, RWL and QB tied to VSS by one strap near RDG, so that
    it stores a 1 and its read stack is off.
    Its wordlines keep a track spacing from both sides, so that it can stand beside a live
    cell in a row without joining the live wordlines.

    Where the floorplan has an RGND track, RGND is a port that spans the cell. In the dummy it
    is cut short like the wordlines and tied to VSS by the same strap.

    A dummy drawn with through lets RWL and RGND pass across it to a foot driver beyond, and
    ties only WWL and QB to VSS, so that its read stack stays off with RDG's gate low."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    xh, wp = prims["xhalf"], prims["wpair"]
    rs = prims["rstack_short" if dummy and not through else "rstack"]
    x_wpair = xh.width
    x_right = x_wpair + wp.width + xh.width
    width = x_right + rs.width
    b.place(xh.name, 0, 0)
    b.place(wp.name, x_wpair, 0)
    b.place(xh.name, x_right, 0, transform="MY")
    b.place(rs.name, x_right, 0)
    b.width = width

    left_drain = xh.pins["D"][1]
    right_drain = (x_right - left_drain[2], left_drain[1], x_right - left_drain[0], left_drain[3])
    left_gate_x = xh.anchors["gate"]
    right_gate_x = x_right - xh.anchors["gate"]
    left_drain_x = xh.anchors["drain"]
    right_drain_x = x_right - xh.anchors["drain"]
    rdg_x = x_right + rs.anchors["gate"]

    # storage node links in the first routing layer
    q_col = shift(wp.anchors["q_column"], x_wpair)
    qb_col = shift(wp.anchors["qb_column"], x_wpair)
    lw = r["local_width"]
    b.rect("local", left_drain[0], q_col[1], q_col[2], q_col[1] + lw)
    b.rect("local", qb_col[0], qb_col[1], right_drain[2], qb_col[1] + lw)

    q = b.track("Q", left_drain_x, right_gate_x, cuts=(left_drain_x, right_gate_x))
    qb = b.track("QB", left_gate_x, rdg_x, cuts=(left_gate_x, right_drain_x, rdg_x))
    vss = b.rect("h", 0, 0, width, fp.rail)
    vdd = b.rect("h", 0, fp.height - fp.rail, width, fp.height)
    if through:
        tie_off(b, width, names=("WWL",))
        tie_through(b, q, shift_pin(rs.pins["RBL"], x_right))
        b.pins.update({
            "RWL": b.full_track("RWL", width), "RGND": b.rgnd_track(0, width),
            "WBL": shift_pin(wp.pins["WBL"], x_wpair), "WBLB": shift_pin(wp.pins["WBLB"], x_wpair),
            "RBL": shift_pin(rs.pins["RBL"], x_right), "VDD": vdd, "VSS": vss,
        })
        cell = b.finish()
        cell.ports = THROUGH_PORTS
        return cell
    if dummy:
        tie_off(b, width)
        if fp.rgnd is not None:
            b.rect("h", r["h_space"], fp.rgnd[0], width - r["h_space"], fp.rgnd[1])
        tie_storage(b, q, qb, shift_pin(rs.pins["RBL"], x_right))
        b.pins.update({
            "WBL": shift_pin(wp.pins["WBL"], x_wpair), "WBLB": shift_pin(wp.pins["WBLB"], x_wpair),
            "RBL": shift_pin(rs.pins["RBL"], x_right), "VDD": vdd, "VSS": vss,
        })
        cell = b.finish()
        cell.ports = DUMMY_PORTS
        return cell

    wwl = b.full_track("WWL", width)
    rwl = b.full_track("RWL", width)
    b.pins.update({
        "WWL": wwl, "RWL": rwl,
        "WBL": shift_pin(wp.pins["WBL"], x_wpair), "WBLB": shift_pin(wp.pins["WBLB"], x_wpair),
        "RBL": shift_pin(rs.pins["RBL"], x_right),
        "VDD": vdd, "VSS": vss, "Q": q, "QB": qb,
    })
    cell_ports = CELL_PORTS
    if fp.rgnd is not None:
        b.pins["RGND"] = b.rgnd_track(0, width)
        cell_ports = VCG_CELL_PORTS
    cell = b.finish()
    cell.ports = cell_ports
    return cell


def tie_off(b, width, names=("WWL", "RWL")):
    """Wordline tracks of a dummy, a track spacing short of both sides of the cell.

    tie_storage() joins them to QB and the VSS rail."""
    fp, space = b.fp, b.rules["h_space"]
    for name in names:
        y, half = fp.tracks[name], fp.track_width // 2
        b.rect("h", space, y - half, width - space, y + half)


def tie_storage(b, q, qb, rbl):
    """QB and the wordlines of a dummy, joined to the VSS rail by one h strap right of the Q
    track's end.

    The Q track lies under QB over most of the cell, so the strap runs where QB goes on alone
    towards RDG, from the rail up through QB, WWL and RWL. It keeps a track spacing from the Q
    track and from the RBL pad."""
    fp, r = b.fp, b.rules
    space = r["h_space"]
    rbl_x = (rbl[1][0] + rbl[1][2]) // 2
    x0 = q[1][2] + space
    x1 = min(x0 + fp.track_width, qb[1][2], rbl_x - fp.bitline_pad[0] // 2 - space)
    if x1 - x0 < r["h_width"]:
        raise ValueError(f"{b.name}: no room for the QB tie right of the Q track ({x1 - x0} nm)")
    b.rect("h", x0, 0, x1, fp.tracks["RWL"] + fp.track_width // 2)


def tie_through(b, q, rbl):
    """QB and WWL of a dummy that RWL and RGND pass across, joined to the VSS rail.

    An h strap right of the Q track's end joins QB to WWL and holds a via at its middle. The
    RGND track lies between QB and the rail, so a v strap carries the tie down over it to a via
    on the rail. The v strap ends on the cell's bottom edge, where it meets the strap of the row
    mirrored below, which is the same net."""
    fp, r = b.fp, b.rules
    space = r["h_space"]
    half = r["h_cut"] // 2
    rbl_x = (rbl[1][0] + rbl[1][2]) // 2
    x0 = q[1][2] + space
    x1 = x0 + max(fp.track_width, r["h_cut"] + 2 * r["h_cut_enclosure_end"])
    if x1 > rbl_x - fp.bitline_pad[0] // 2 - space:
        raise ValueError(f"{b.name}: no room for the QB tie right of the Q track")
    qb, wwl = fp.tracks["QB"], fp.tracks["WWL"]
    b.rect("h", x0, qb - fp.track_width // 2, x1, wwl + fp.track_width // 2)

    cx = (x0 + x1) // 2
    top = b.lib.kit.snap((qb + wwl) / 2)
    # the rail via faces its mirror image across the shared rail
    bottom = b.lib.kit.snap(max(r["v_cut_enclosure_end"], -(-r["h_cut_space"] // 2)) + half)
    if bottom + half + r["h_cut_enclosure"] > fp.rail:
        raise ValueError(f"{b.name}: the VSS rail is too narrow for the via of the QB tie")
    side = half + r["v_cut_enclosure"]
    b.rect("v", cx - side, 0, cx + side, top + half + r["v_cut_enclosure_end"])
    for cy in (bottom, top):
        b.rect("h_cut", cx - half, cy - half, cx + half, cy + half)


def shift_pin(pin, dx):
    role, box = pin
    return (role, shift(box, dx))


def tile(lib, fp, grids, cell, tap_cell, name="sram8t_tile"):
    """One bitcell with a tap strip on its right, so both wells are tied inside."""
    b = Builder(lib, fp, grids, name)
    b.place(cell.name, 0, 0)
    b.place(tap_cell.name, cell.width, 0)
    b.width = cell.width + tap_cell.width
    for net, (role, box) in cell.pins.items():
        b.pins[net] = (role, box)
    b.pins["VDD"] = b.rect("h", 0, fp.height - fp.rail, b.width, fp.height)
    b.pins["VSS"] = b.rect("h", 0, 0, b.width, fp.rail)
    out = b.finish()
    out.ports = CELL_PORTS
    return out


def vcg_tile(lib, fp, grids, cell, tap_cell, foot_cell, name="sram8t_vcg_tile"):
    """One VCG cell, a tap strip and the foot driver, left to right, wells tied inside.

    The tap strip stands between the cell and the foot, so that both lie within the latch-up
    distance of its taps, and RWL and RGND are carried over it."""
    b = Builder(lib, fp, grids, name)
    x_foot = cell.width + tap_cell.width
    b.place(cell.name, 0, 0)
    b.place(tap_cell.name, cell.width, 0)
    b.place(foot_cell.name, x_foot, 0)
    b.width = x_foot + foot_cell.width
    half = fp.track_width // 2
    rwl = fp.tracks["RWL"]
    b.rect("h", cell.width, rwl - half, x_foot, rwl + half)
    b.rgnd_track(cell.width, x_foot)
    for net, (role, box) in cell.pins.items():
        b.pins[net] = (role, box)
    b.pins["VDD"] = b.rect("h", 0, fp.height - fp.rail, b.width, fp.height)
    b.pins["VSS"] = b.rect("h", 0, 0, b.width, fp.rail)
    out = b.finish()
    out.ports = VCG_CELL_PORTS
    return out
