from frieze_tile.devices import mos
from frieze_tile.primitives.common import Builder

NAME = "sram8t_wpair"
PORTS = ("WWL", "WBL", "WBLB", "Q", "QB", "VDD", "VSS")


def wpair(lib, fp, grids, sizes, name=NAME):
    """AXL and AXR on two diffusions, their gates bridged in poly under the WWL track."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    ax = sizes["ax"]
    dev = mos(lib, "nfet", ax.w, [ax.l], [True, True])
    margin = r["diff_space"] // 2
    xl = margin
    xr = xl + dev.width + r["diff_space"]
    width = lib.kit.snap(xr + dev.width + margin)
    b.frame(width, nfets=True)
    b.place(dev.name, xl, fp.n_bottom)
    b.place(dev.name, xr, fp.n_bottom)

    def col(x, i):
        x0, y0, x1, y1 = dev.columns[i]
        return (x + x0, fp.n_bottom + y0, x + x1, fp.n_bottom + y1)

    q, wbl, wblb, qb = col(xl, 0), col(xl, 1), col(xr, 0), col(xr, 1)
    b.pins["WBL"] = b.bitline_drop(wbl)
    b.pins["WBLB"] = b.bitline_drop(wblb)
    b.pins["Q"] = b.min_area(q)
    b.pins["QB"] = b.min_area(qb)

    # poly bridge between the two gates, contacted midway under WWL
    y = fp.tracks["WWL"]
    gl, gr = xl + dev.gates[0][0], xr + dev.gates[0][1]
    cx = lib.kit.snap((gl + gr) / 2)
    pad = b.poly_contact(cx, y, "y", "x")
    b.min_area(pad, "x")
    half = r["cut"] // 2 + r["cut_poly_enclosure"]
    b.rect("poly", gl, y - half, gr, y + half)
    top = fp.n_bottom + dev.height
    for x in (xl, xr):
        b.rect("poly", x + dev.gates[0][0], top, x + dev.gates[0][1], y)
    b.pins["WWL"] = b.full_track("WWL", width)
    b.design.via(grid=grids["tracks"], mn=[b.mn(cx), list(fp.tracks).index("WWL")])
    cell = b.finish()
    cell.ports = PORTS
    cell.anchors = {"q": (q[0] + q[2]) // 2, "qb": (qb[0] + qb[2]) // 2, "q_column": q, "qb_column": qb}
    return cell
