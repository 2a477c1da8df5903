import math

from frieze_tile.devices import mos, tie
from frieze_tile.errors import InputError
from frieze_tile.primitives.common import Builder, landing_width, margins

NAME = "sram8t_foot"
PORTS = ("RWL", "RGND", "VDD", "VSS")
# FN's gates are contacted from RWL at about this pitch along the bridge
CONTACT_PITCH_NM = 4000


def foot(lib, fp, grids, sizes, name=NAME):
    """The foot driver of one row, an inverter from RWL to RGND, one row high.

    FP stands on the pfet band at the left side, whose neighbouring tap strip ties its well, and
    FN on the nfet band right of FP, with a substrate tie at the right side, so that every FN
    finger lies within the latch-up distance of a tie. Each device keeps its own gate length.
    Their gates meet a poly bridge midway between the bands, which joins them to one contact left
    of FP, carried up to the RWL track. Every drain meets the RGND track by local cuts, FP's
    carried down past the bridge."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    kit = lib.kit
    fn, fpp = sizes["fn"], sizes["fp"]
    nfet = mos(lib, "foot_n", fn.w, [fn.l] * fn.fingers, [True] * (fn.fingers + 1))
    pfet = mos(lib, "foot_p", fpp.w, [fpp.l] * fpp.fingers, [True] * (fpp.fingers + 1))
    check_fit(kit, fp, sizes, nfet, pfet)

    # the gate contact sits half a spacing from the left side, and FP keeps the contact rules
    # from it and from the local strap that carries it up to RWL
    half_cut = r["cut"] // 2
    land = landing_width(r) // 2
    cx = kit.snap(max(r["poly_space"] / 2 + half_cut + r["cut_poly_enclosure_end"],
                      r["local_space"] / 2 + land,
                      r["local_space"] / 2 + half_cut + r["local_cut_enclosure_end"]))
    n_margin, p_margin = margins(r)
    p_strap = min(pfet.columns[0][0], centre(pfet.columns[0]) - land)
    xp = kit.snap(max(cx + half_cut + r["poly_cut_pdiff_space"], cx + land + r["local_space"] - p_strap, p_margin))

    # FN's first source strap clears the drain strap that FP's last column carries down
    last = pfet.columns[-1]
    n_strap = min(nfet.columns[0][0], centre(nfet.columns[0]) - land)
    xn = kit.snap(max(xp + max(last[2], centre(last) + land) + r["local_space"] - n_strap,
                      xp + pfet.width + r["diff_space"]))

    # the substrate tie clears FN's implant, and its threshold implant where the kit draws one
    enc = r["implant_diff_enclosure"]
    implant = 2 * enc if "nimp" in kit.layers else enc + r["implant_space"]
    role = kit.mos["foot_n"].threshold
    clear = [r["diff_space"], implant]
    if role is not None:
        clear.append(r[f"{role}_gate_enclosure"] + r[f"{role}_pdiff_space"])
    xt = kit.snap(xn + nfet.width + max(clear))
    ptap = tie(lib, "ptap", r["tap_width"], fp.n_top - fp.n_bottom)
    width = kit.snap(xt + r["tap_width"] + n_margin)

    b.frame(width, nfets=False, pfets=True)
    if "nimp" in kit.layers:
        split = kit.snap(xt - enc)
        b.rect("nimp", 0, 0, split, fp.implant_n_top)
        b.rect("pimp", split, 0, width, fp.implant_n_top)
    b.place(pfet.name, xp, fp.p_bottom)
    b.place(nfet.name, xn, fp.n_bottom)
    b.place(ptap.name, xt, fp.n_bottom)
    if role is not None:
        threshold(b, role, (xp, fp.p_bottom, pfet), (xn, fp.n_bottom, nfet))

    def col(dev, x, y, i):
        x0, y0, x1, y1 = dev.columns[i]
        return (x + x0, y + y0, x + x1, y + y1)

    # sources to the rails, drains to RGND, the tie to VSS
    b.pins["RGND"] = b.rgnd_track(0, width)
    for i in range(0, fn.fingers + 1, 2):
        b.rail_drop(col(nfet, xn, fp.n_bottom, i), "VSS")
    for i in range(0, fpp.fingers + 1, 2):
        b.rail_drop(col(pfet, xp, fp.p_bottom, i), "VDD")
    for i in range(1, fn.fingers + 1, 2):
        b.rgnd_drop(col(nfet, xn, fp.n_bottom, i))
    for i in range(1, fpp.fingers + 1, 2):
        b.rgnd_drop(col(pfet, xp, fp.p_bottom, i))
    x0, y0, x1, y1 = ptap.column
    b.rail_drop((xt + x0, fp.n_bottom + y0, xt + x1, fp.n_bottom + y1), "VSS")

    # gates bridged in poly midway between the bands
    cy = kit.snap((fp.n_bottom + nfet.height + fp.p_bottom) / 2)
    half_poly = half_cut + r["cut_poly_enclosure"]
    pad = b.poly_contact(cx, cy, "x", "y")
    n_gates = [(xn + g0, xn + g1) for g0, g1 in nfet.gates]
    b.rect("poly", cx, cy - half_poly, n_gates[-1][1], cy + half_poly)
    for g0, g1 in n_gates:
        b.rect("poly", g0, fp.n_bottom + nfet.poly_top, g1, cy)
    for g0, g1 in pfet.gates:
        b.rect("poly", xp + g0, cy, xp + g1, fp.p_bottom + pfet.poly_bottom)

    rwl = fp.tracks["RWL"]
    b.rect("local", pad[0], pad[1], pad[2], rwl)
    b.local_via(cx, rwl)

    # Poly is resistive and the bridge runs the length of FN, so FN's gates are also contacted
    # from above at intervals, through the empty pfet band right of FP, and carried up to RWL.
    pitch = n_gates[1][0] - n_gates[0][0] if len(n_gates) > 1 else CONTACT_PITCH_NM
    step = max(1, math.ceil(CONTACT_PITCH_NM / pitch))
    yc = kit.snap((fp.p_bottom + fp.p_top) / 2)
    for g0, g1 in n_gates[step // 2::step]:
        gx = kit.snap((g0 + g1) / 2)
        b.rect("poly", g0, cy, g1, yc)
        top = b.poly_contact(gx, yc, "y", "y")
        b.rect("local", top[0], top[1], top[2], rwl)
        b.local_via(gx, rwl)
    b.pins["RWL"] = b.full_track("RWL", width)
    cell = b.finish()
    cell.ports = PORTS
    cell.directions = {"RGND": "OUTPUT"}
    return cell


def threshold(b, role, *placed):
    """One threshold implant box over both devices, so that the two boxes leave no gap between
    the bands narrower than the layer's spacing. The box runs on to a cell edge that it nears
    closer than half that spacing, to merge with the box of a row mirrored across the edge."""
    boxes = [(x + t[0], y + t[1], x + t[2], y + t[3]) for x, y, dev in placed for t in (dev.threshold,)]
    y0, y1 = min(box[1] for box in boxes), max(box[3] for box in boxes)
    half = b.rules[f"{role}_space"] / 2
    if y0 < half:
        y0 = 0
    if b.fp.height - y1 < half:
        y1 = b.fp.height
    b.rect(role, min(box[0] for box in boxes), y0, max(box[2] for box in boxes), y1)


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
