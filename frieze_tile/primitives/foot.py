from frieze_tile.devices import mos
from frieze_tile.errors import InputError
from frieze_tile.primitives.common import Builder, landing_width, margins

NAME = "sram8t_foot"
PORTS = ("RWL", "RGND", "VDD", "VSS")


def foot(lib, fp, grids, sizes, name=NAME):
    """The foot driver of one row, an inverter from RWL to RGND, one row high.

    FN stands on the nfet band in the fingers of the foot's nfet size, and FP on the pfet band
    over FN's first columns, so that every FP drain lies over an FN drain and joins it by a
    local strap across the gap between the bands. Each gate runs straight up from FN to FP, and
    a poly bridge in the gap joins them to one contact left of the devices, carried up to the
    RWL track. FN's drains meet the RGND track by local cuts, FN's sources drop to VSS and FP's
    sources rise to VDD."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    kit = lib.kit
    fn, fpp = sizes["fn"], sizes["fp"]
    nfet = mos(lib, "nfet", fn.w, [fn.l] * fn.fingers, [True] * (fn.fingers + 1))
    pfet = mos(lib, "pfet", fpp.w, [fpp.l] * fpp.fingers, [True] * (fpp.fingers + 1))
    check_fit(kit, fp, sizes, nfet, pfet)

    # the gate contact sits half a spacing from the left side, and both devices keep the
    # contact rules from it and from the local strap that carries it up to RWL
    half_cut = r["cut"] // 2
    land = landing_width(r) // 2
    cx = kit.snap(max(r["poly_space"] / 2 + half_cut + r["cut_poly_enclosure_end"],
                      r["local_space"] / 2 + land,
                      r["local_space"] / 2 + half_cut + r["local_cut_enclosure_end"]))
    offset = centre(nfet.columns[0]) - centre(pfet.columns[0])
    n_margin, p_margin = margins(r)
    # the first source strap is as wide as a via landing where the column is narrower
    n_strap = min(nfet.columns[0][0], centre(nfet.columns[0]) - land)
    p_strap = min(pfet.columns[0][0], centre(pfet.columns[0]) - land)
    xn = kit.snap(max(cx + half_cut + r["poly_cut_diff_space"],
                      cx + half_cut + r["poly_cut_pdiff_space"] - offset,
                      cx + land + r["local_space"] - n_strap,
                      cx + land + r["local_space"] - p_strap - offset,
                      n_margin, p_margin - offset))
    xp = xn + offset
    for i, column in enumerate(pfet.columns):
        if xp + centre(column) != xn + centre(nfet.columns[i]):
            raise ValueError(f"{name}: FP column {i} lies off FN's, so the drains cannot be strapped "
                             f"straight across the gap")
    width = kit.snap(max(xn + nfet.width + n_margin, xp + pfet.width + p_margin))
    b.frame(width, nfets=True, pfets=True)
    b.place(nfet.name, xn, fp.n_bottom)
    b.place(pfet.name, xp, fp.p_bottom)

    def col(dev, x, y, i):
        x0, y0, x1, y1 = dev.columns[i]
        return (x + x0, y + y0, x + x1, y + y1)

    # sources to the rails, drains to RGND
    b.pins["RGND"] = b.rgnd_track(0, width)
    for i in range(0, fn.fingers + 1, 2):
        b.rail_drop(col(nfet, xn, fp.n_bottom, i), "VSS")
    for i in range(0, fpp.fingers + 1, 2):
        b.rail_drop(col(pfet, xp, fp.p_bottom, i), "VDD")
    for i in range(1, fn.fingers + 1, 2):
        x0, y0, x1, y1 = col(nfet, xn, fp.n_bottom, i)
        if i <= fpp.fingers:
            y1 = col(pfet, xp, fp.p_bottom, i)[3]
            b.rect("local", x0, y0, x1, y1)
        b.rgnd_drop((x0, y0, x1, y1))

    # gates bridged in poly midway between the bands
    cy = kit.snap((fp.n_bottom + nfet.height + fp.p_bottom) / 2)
    half_poly = half_cut + r["cut_poly_enclosure"]
    pad = b.poly_contact(cx, cy, "x", "y")
    gates = [(xn + g0, xn + g1) for g0, g1 in nfet.gates]
    b.rect("poly", cx, cy - half_poly, gates[-1][1], cy + half_poly)
    for i, (g0, g1) in enumerate(gates):
        top = fp.p_bottom + pfet.poly_bottom if i < fpp.fingers else cy
        b.rect("poly", g0, fp.n_bottom + nfet.poly_top, g1, top)

    rwl = fp.tracks["RWL"]
    b.rect("local", pad[0], pad[1], pad[2], rwl)
    b.local_via(cx, rwl)
    b.pins["RWL"] = b.full_track("RWL", width)
    cell = b.finish()
    cell.ports = PORTS
    cell.directions = {"RGND": "OUTPUT"}
    return cell


def centre(column):
    return (column[0] + column[2]) // 2


def check_fit(kit, fp, sizes, nfet, pfet):
    """An InputError naming the foot's size where a finger does not fit its band of the row."""
    r = kit.rules
    n_top = min(fp.implant_n_top - r["implant_diff_enclosure"],
                fp.well_y - max(r["well_ndiff_space"], r["buried_ndiff_space"]))
    p_top = min(fp.height - r["well_pdiff_enclosure"], fp.height - r["poly_space"] // 2 - (pfet.poly_top - pfet.height))
    # the poly bridge keeps the poly to diffusion spacing from both devices
    bridge = r["cut"] + 2 * r["cut_poly_enclosure"] + 2 * r["poly_diff_space"]
    n_top = min(n_top, fp.p_bottom - bridge)
    found = []
    if fp.n_bottom + nfet.height > n_top:
        found.append(f"foot.nfet.w_um = {nfet.w / 1000:g} um is wider than the {(n_top - fp.n_bottom) / 1000:g} um "
                     f"that the nfet band holds")
    if fp.p_bottom + pfet.height > p_top:
        found.append(f"foot.pfet.w_um = {pfet.w / 1000:g} um is wider than the {(p_top - fp.p_bottom) / 1000:g} um "
                     f"that the pfet band holds")
    if found:
        raise InputError(f"sizes file {getattr(sizes, 'path', 'given')}: {' and '.join(found)} in the "
                         f"{fp.height / 1000:g} um row of the VCG cells")
