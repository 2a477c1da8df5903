from frieze_tile.devices import mos
from frieze_tile.errors import InputError
from frieze_tile.primitives.common import Builder, landing_width, margins, via_landing

NAME = "sram8t_precharge"
PORTS = ("PRE_N", "RBL", "VDD", "VSS")


def precharge(lib, fp, grids, sizes, cell, name=NAME):
    """The precharge pfet of one column, as wide as the bitcell and one row high.

    The pfet has the fingers of the pre size, each pre.w wide and pre.l long, with sources on
    VDD and drains joined below the well to a pad under the column's RBL. It stands on the
    pfet band and grows upwards where pre.w is wider than the pull-up. PRE_N runs across the
    cell between the Q and QB tracks, where the bitcell has its gate contacts."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    kit = lib.kit
    width = cell.width
    rbl_x = (cell.pins["RBL"][1][0] + cell.pins["RBL"][1][2]) // 2
    pre = sizes["pre"]

    # the gate contact sits left of the pfet, half a spacing from the cell side in poly and in
    # the local layer, and the pfet keeps the contact rule from it
    half_cut = r["cut"] // 2
    cx = kit.snap(max(r["poly_space"] / 2 + half_cut + r["cut_poly_enclosure_end"],
                      r["local_space"] / 2 + landing_width(r) / 2,
                      r["local_space"] / 2 + half_cut + r["local_cut_enclosure_end"]))
    x = kit.snap(cx + half_cut + r["poly_cut_pdiff_space"])
    site = Site(lib, fp, width, rbl_x, x)
    pfet = site.fit(sizes)
    b.frame(width, nfets=False, pfets=True)
    b.place(pfet.name, x, fp.p_bottom)

    def col(i):
        x0, y0, x1, y1 = pfet.columns[i]
        return (x + x0, fp.p_bottom + y0, x + x1, fp.p_bottom + y1)

    for i in range(0, pre.fingers + 1, 2):
        b.rail_drop(col(i), "VDD")

    # drains down to the pad row, joined there and carried to RBL
    y = fp.bitline_pad_y
    half = r["local_cut"] // 2
    drains = [col(i) for i in range(1, pre.fingers + 1, 2)]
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


def threshold_keepout(rules, role):
    """Least distances from a cell side to a threshold implant and to a gate under it.

    Every row cell keeps its nfet diffusion half the diffusion spacing from its sides and its
    p-diffusion the well enclosure, so the implant keeps half its own spacing and whatever
    more the rules to another cell's gates and p-diffusion ask."""
    gate_margin, pdiff_margin = margins(rules)
    layer = max(rules[f"{role}_space"] / 2, rules[f"{role}_gate_space"] - gate_margin,
                rules[f"{role}_pdiff_space"] - pdiff_margin)
    gate = max(layer + rules[f"{role}_gate_enclosure"], rules[f"{role}_fet_space"] - gate_margin,
               rules[f"{role}_fet_sd_space"] - gate_margin)
    return layer, gate


class Site:
    """Where the precharge pfet may stand: its left edge is fixed, it stands on the pfet band,
    and every shape of it keeps its rule from the cell's sides, top and RBL pad."""

    def __init__(self, lib, fp, width, rbl_x, x):
        self.lib, self.fp, self.width, self.x = lib, fp, width, x
        self.rules = lib.kit.rules
        self.rbl_landing = via_landing(self.rules, rbl_x, fp.bitline_pad_y)[0]

    def device(self, w, l, fingers):
        return mos(self.lib, "pre", w, [l] * fingers, [True] * (fingers + 1))

    def overruns(self, g):
        """How far the device g passes its bounds to the right and to the top, in nm."""
        r, fp, x, y = self.rules, self.fp, self.x, self.fp.p_bottom
        land = landing_width(r) // 2
        local_right = max(max(x1, (x0 + x1) // 2 + land) for x0, _, x1, _ in g.columns)
        drain_right = max(g.columns[i][2] for i in range(1, len(g.columns), 2))
        right = [x + g.width - (self.width - margins(r)[1]),
                 x + g.gates[-1][1] - (self.width - r["poly_space"] / 2),
                 x + local_right - (self.width - r["local_space"] / 2),
                 x + drain_right - (self.rbl_landing - r["local_space"])]
        top = [y + g.height - (fp.height - r["well_pdiff_enclosure"]),
               y + g.poly_top - (fp.height - r["poly_space"] / 2),
               y + max(c[3] for c in g.columns) - (fp.height - r["local_space"] / 2)]
        # a PCell's own well reaches below the band's, where the same cell in the next column
        # must find it merged or a well spacing away
        well = self.lib.flat_region(g.name, "well").bbox()
        if not well.empty() and y + well.bottom < fp.well_y:
            right.append(well.width() + r["well_space"] - self.width)
        role = self.lib.kit.mos["pre"].threshold
        if role is not None:
            layer, gate = threshold_keepout(r, role)
            x0, _, x1, y1 = g.threshold
            right += [x + x1 - (self.width - layer), layer - (x + x0),
                      x + g.gates[-1][1] - (self.width - gate)]
            top += [y + y1 - (fp.height - layer), y + g.height - (fp.height - gate)]
        return max(right), max(top)

    def fits(self, g):
        return max(self.overruns(g)) <= 0

    def most_fingers(self, w, l):
        """The most fingers of w by l that fit the cell's width, or 0."""
        single = self.device(w, l, 1)
        if self.overruns(single)[0] > 0:
            return 0
        # each shape moves right by at most one finger pitch for every finger added
        pitch = self.device(w, l, 2).gates[1][0] - single.gates[0][0]
        n = 1 + int(-self.overruns(single)[0] // pitch)
        while self.overruns(self.device(w, l, n + 1))[0] <= 0:
            n += 1
        return n

    def widest(self, w, l):
        """The widest finger of length l, on the sizing grid, that fits the cell's height, or 0."""
        kit = self.lib.kit
        grid, least = kit.size_grid_nm, kit.mos["pre"].min_w_nm
        g = self.device(w, l, 1)
        w = int(g.height - self.overruns(g)[1])
        w -= w % grid
        while w >= least:
            g = self.device(w, l, 1)
            if self.overruns(g)[1] <= 0:
                return w
            w -= grid
        return 0

    def fit(self, sizes):
        """The precharge pfet of the pre size, or an InputError naming the size and what fits."""
        pre = sizes["pre"]
        g = self.device(pre.w, pre.l, pre.fingers)
        if self.fits(g):
            return g
        n = self.most_fingers(pre.w, pre.l)
        w = self.widest(pre.w, pre.l)
        fingers = f"at most {n} such fingers fit its width" if n else "not one finger of that length fits its width"
        wide = f"fingers at most {w / 1000:g} um wide fit its height" if w else "no finger width fits its height"
        plural = "" if pre.fingers == 1 else "s"
        asked = f"{pre.fingers} finger{plural} of w = {pre.w / 1000:g} um and l = {pre.l / 1000:g} um"
        cell = f"{self.width / 1000:g} um by {self.fp.height / 1000:g} um"
        raise InputError(f"sizes file {getattr(sizes, 'path', 'given')}: [pre] of {asked} does not fit the {cell} "
                         f"precharge cell, where {fingers} and {wide}")
