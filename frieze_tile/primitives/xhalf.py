from frieze_tile.devices import mos
from frieze_tile.primitives.common import Builder, landing_width, margins

NAME = "sram8t_xhalf"
PORTS = ("G", "D", "VDD", "VSS")


def xhalf_geometry(lib, fp, sizes):
    """Place a pull-up over a pull-down with their gates' drain edges aligned at gate_right."""
    r = lib.kit.rules
    pu, pd = sizes["pu"], sizes["pd"]
    nfet = mos(lib, "nfet", pd.w, [pd.l], [True, True])
    pfet = mos(lib, "pfet", pu.w, [pu.l], [True, True])
    n_margin, p_margin = margins(r)
    gate_right = max(n_margin + nfet.gates[0][1], p_margin + pfet.gates[0][1])
    xn = gate_right - nfet.gates[0][1]
    xp = gate_right - pfet.gates[0][1]
    width = lib.kit.snap(max(xn + nfet.width + n_margin, xp + pfet.width + p_margin))
    return nfet, pfet, xn, xp, gate_right, width


def xhalf(lib, fp, grids, sizes, name=NAME):
    """One pull-up and one pull-down on a shared gate G, drains joined as D.

    The gate contact lies between the two diffusions on the source side, so that the
    drain strap passes it at the local spacing."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    nfet, pfet, xn, xp, gate_right, width = xhalf_geometry(lib, fp, sizes)
    b.frame(width, nfets=True, pfets=True)
    b.place(nfet.name, xn, fp.n_bottom)
    b.place(pfet.name, xp, fp.p_bottom)

    def col(dev, x, y, i):
        x0, y0, x1, y1 = dev.columns[i]
        return (x + x0, y + y0, x + x1, y + y1)

    n_source, n_drain = col(nfet, xn, fp.n_bottom, 0), col(nfet, xn, fp.n_bottom, 1)
    p_source, p_drain = col(pfet, xp, fp.p_bottom, 0), col(pfet, xp, fp.p_bottom, 1)
    b.rail_drop(n_source, "VSS")
    b.rail_drop(p_source, "VDD")
    drain = b.rect("local", n_drain[0], n_drain[1], n_drain[2], p_drain[3])

    # gate contact midway between the Q and QB tracks, its pad spanning both
    q, qb = fp.tracks["Q"], fp.tracks["QB"]
    cx = n_drain[0] - r["local_space"] - landing_width(r) // 2
    cy = lib.kit.snap((q + qb) / 2)
    pad = b.poly_contact(cx, cy, "x", "y")
    half = r["local_cut"] // 2
    gate = b.rect("local", pad[0], q - half, pad[2], qb + half)
    poly_x0 = cx - r["cut"] // 2 - r["cut_poly_enclosure_end"]
    poly_y0 = cy - r["cut"] // 2 - r["cut_poly_enclosure"]
    poly_y1 = cy + r["cut"] // 2 + r["cut_poly_enclosure"]
    b.rect("poly", poly_x0, poly_y0, gate_right, poly_y1)
    ngate, pgate = nfet.gates[0], pfet.gates[0]
    b.rect("poly", xn + ngate[0], fp.n_bottom + nfet.height, xn + ngate[1], poly_y1)
    b.rect("poly", xp + pgate[0], poly_y0, xp + pgate[1], fp.p_bottom)

    b.pins["G"] = gate
    b.pins["D"] = drain
    cell = b.finish()
    cell.ports = PORTS
    cell.anchors = {"gate": cx, "drain": (n_drain[0] + n_drain[2]) // 2}
    return cell
