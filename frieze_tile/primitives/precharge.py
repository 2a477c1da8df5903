from frieze_tile.devices import mos
from frieze_tile.primitives.common import Builder, landing_width

NAME = "sram8t_precharge"
PORTS = ("PRE_N", "RBL", "VDD", "VSS")
FINGERS = 4


def precharge(lib, fp, grids, sizes, cell, name=NAME):
    """The precharge pfet of one column, as wide as the bitcell and one row high.

    The pfet has FINGERS gates of the pull-up's width at the kit's least length, with sources
    on VDD and drains joined below the well to a pad under the column's RBL. PRE_N runs across
    the cell between the Q and QB tracks, where the bitcell has its gate contacts."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    kit = lib.kit
    width = cell.width
    rbl_x = (cell.pins["RBL"][1][0] + cell.pins["RBL"][1][2]) // 2
    pfet = mos(lib, "pfet", sizes["pu"].w, [kit.mos["pfet"].min_l_nm] * FINGERS, [True] * (FINGERS + 1))
    b.frame(width, nfets=False, pfets=True)

    # the gate contact sits left of the pfet, half a spacing from the cell side in poly and in
    # the local layer, and the pfet keeps the contact rule from it
    half_cut = r["cut"] // 2
    cx = kit.snap(max(r["poly_space"] / 2 + half_cut + r["cut_poly_enclosure_end"],
                      r["local_space"] / 2 + landing_width(r) / 2,
                      r["local_space"] / 2 + half_cut + r["local_cut_enclosure_end"]))
    x = kit.snap(cx + half_cut + r["poly_cut_pdiff_space"])
    b.place(pfet.name, x, fp.p_bottom)

    def col(i):
        x0, y0, x1, y1 = pfet.columns[i]
        return (x + x0, fp.p_bottom + y0, x + x1, fp.p_bottom + y1)

    for i in range(0, FINGERS + 1, 2):
        b.rail_drop(col(i), "VDD")

    # drains down to the pad row, joined there and carried to RBL
    y = fp.bitline_pad_y
    half = r["local_cut"] // 2
    drains = [col(i) for i in range(1, FINGERS + 1, 2)]
    for x0, y0, x1, y1 in drains:
        b.rect("local", x0, y - half, x1, y1)
    b.rect("local", drains[0][0], y - half, rbl_x + half, y + half)
    b.local_via(rbl_x, y)
    pad_w, pad_h = fp.bitline_pad
    b.rect("h", rbl_x - pad_w // 2, y - pad_h // 2, rbl_x + pad_w // 2, y + pad_h // 2)
    b.pins["RBL"] = b.bitline(rbl_x)

    # gates bridged in poly below the well, contacted left of the pfet under PRE_N
    cy = kit.snap((fp.tracks["Q"] + fp.tracks["QB"]) / 2)
    pad = b.poly_contact(cx, cy, "x", "x")
    b.min_area(pad, "x")
    half_poly = r["cut"] // 2 + r["cut_poly_enclosure"]
    gates = [(x + g0, x + g1) for g0, g1 in pfet.gates]
    b.rect("poly", cx, cy - half_poly, gates[-1][1], cy + half_poly)
    for g0, g1 in gates:
        b.rect("poly", g0, cy, g1, fp.p_bottom)
    b.local_via(cx, cy)
    half_track = fp.track_width // 2
    b.pins["PRE_N"] = b.rect("h", 0, cy - half_track, width, cy + half_track)
    out = b.finish()
    out.ports = PORTS
    return out
