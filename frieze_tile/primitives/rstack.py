from frieze_tile.devices import mos
from frieze_tile.primitives.common import Builder

NAME = "sram8t_rstack"
PORTS = ("RWL", "RBL", "G", "VDD", "VSS")
VCG_PORTS = ("RWL", "RGND", "RBL", "G", "VDD", "VSS")


def rstack(lib, fp, grids, sizes, name=NAME, reach=True):
    """RDG and RDA in series on one diffusion, the shared node RDN left uncontacted.

    Without reach, the RWL track stops a track spacing short of the right side, so that a
    neighbour's wordline can abut that side without joining it. Where the floorplan has an RGND
    track, RDG's source goes to it instead of the VSS rail, and the track reaches as far as RWL."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    rdg, rda = sizes["rdg"], sizes["rda"]
    dev = mos(lib, "nfet", rdg.w, [rdg.l, rda.l], [True, False, True])
    margin = r["diff_space"] // 2
    x = margin
    width = lib.kit.snap(x + dev.width + margin)
    b.frame(width, nfets=True)
    b.place(dev.name, x, fp.n_bottom)

    def col(i):
        x0, y0, x1, y1 = dev.columns[i]
        return (x + x0, fp.n_bottom + y0, x + x1, fp.n_bottom + y1)

    if fp.rgnd is None:
        b.rail_drop(col(0), "VSS")
    else:
        b.pins["RGND"] = b.rgnd_track(0, width if reach else width - r["h_space"])
        b.rgnd_drop(col(0))
    b.pins["RBL"] = b.bitline_drop(col(2))
    if dev.columns[1] is not None:
        b.min_area(col(1))
    top = fp.n_bottom + dev.height
    (g0, g1), (a0, a1) = [(x + u, x + v) for u, v in dev.gates]
    half = r["cut"] // 2

    # storage gate: contacted under QB, shifted off RDA's gate by the poly spacing
    qb = fp.tracks["QB"]
    pad_half = half + r["cut_poly_enclosure"]
    cx = min((g0 + g1) // 2, a0 - r["poly_space"] - pad_half)
    gate = b.poly_contact(cx, qb, "y", "y")
    b.rect("poly", g0, top, g1, qb)
    b.pins["G"] = b.min_area(gate)

    # wordline gate: contacted under RWL
    rwl = fp.tracks["RWL"]
    ca = lib.kit.snap((a0 + a1) / 2)
    pad = b.poly_contact(ca, rwl, "x", "x")
    b.min_area(pad, "x")
    b.rect("poly", a0, top, a1, rwl)
    if reach:
        b.pins["RWL"] = b.full_track("RWL", width)
    else:
        ext = int(grids["tracks"].hextension[list(fp.tracks).index("RWL")])
        b.pins["RWL"] = b.track("RWL", ext, width - r["h_space"] - ext)
    b.design.via(grid=grids["tracks"], mn=[b.mn(ca), list(fp.tracks).index("RWL")])
    cell = b.finish()
    cell.ports = PORTS if fp.rgnd is None else VCG_PORTS
    cell.anchors = {"gate": cx}
    return cell
