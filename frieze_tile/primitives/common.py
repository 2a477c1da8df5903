import numpy as np

from frieze_tile.layout import new_design, rect


class Builder:
    """One row cell under construction: a laygo2 design on the kit's grids, its pins and its width."""

    def __init__(self, lib, fp, grids, name):
        self.lib, self.fp, self.grids = lib, fp, grids
        self.kit, self.rules = lib.kit, lib.kit.rules
        self.design = new_design(lib.kit, name)
        self.name = name
        self.pins = {}

    def mn(self, x):
        g = self.kit.grid_nm
        if x % g:
            raise ValueError(f"{self.name}: x = {x} nm is off the {g} nm grid")
        return x // g

    def rect(self, role, x0, y0, x1, y1):
        box = tuple(int(v) for v in (x0, y0, x1, y1))
        rect(self.design, role, *box)
        return (role, box)

    def place(self, template_name, x, y, transform="R0"):
        tmpl = self.lib.templates[template_name]
        inst = tmpl.generate(name=f"I{len(self.design.instances)}", transform=transform)
        grid = self.grids["placement"]
        row = self.fp.placement_rows.index(y)
        self.design.place(inst=inst, grid=grid, mn=[self.mn(x), row])
        return inst

    def track(self, name, x0, x1, cuts=()):
        """A horizontal track between two cut centres, with a local cut at each of cuts."""
        grid = self.grids["tracks"]
        row = list(self.fp.tracks).index(name)
        self.design.route(grid=grid, mn=np.array([[self.mn(x0), row], [self.mn(x1), row]]))
        for x in cuts:
            self.design.via(grid=grid, mn=np.array([self.mn(x), row]))
        ext = int(grid.hextension[row])
        half = self.fp.track_width // 2
        y = self.fp.tracks[name]
        return ("h", (int(x0) - ext, y - half, int(x1) + ext, y + half))

    def full_track(self, name, width):
        ext = int(self.grids["tracks"].hextension[list(self.fp.tracks).index(name)])
        return self.track(name, ext, width - ext)

    def bitline(self, x):
        """A full-height vertical bitline at x, joined to a pad in the nfet band."""
        grid = self.grids["bitlines"]
        self.design.route(grid=grid, mn=np.array([[self.mn(x), 0], [self.mn(x), 2]]))
        self.design.via(grid=grid, mn=np.array([self.mn(x), 1]))
        half = int(grid.vwidth[0]) // 2
        return ("v", (int(x) - half, 0, int(x) + half, self.fp.height))

    def bitline_drop(self, column):
        """Join a contact column to a bitline above it: column extension, local cut, pad and bitline."""
        x0, y0, x1, y1 = column
        cx = (x0 + x1) // 2
        y = self.fp.bitline_pad_y
        half = self.rules["local_cut"] // 2
        self.rect("local", x0, min(y0, y - half), x1, max(y1, y + half))
        self.local_via(cx, y)
        pad_w, pad_h = self.fp.bitline_pad
        self.rect("h", cx - pad_w // 2, y - pad_h // 2, cx + pad_w // 2, y + pad_h // 2)
        return self.bitline(cx)

    def local_via(self, cx, cy):
        """A local cut centred on (cx, cy) with the local layer's landing around it."""
        half = self.rules["local_cut"] // 2
        self.rect("local_cut", cx - half, cy - half, cx + half, cy + half)
        self.rect("local", *via_landing(self.rules, cx, cy))

    def rail_drop(self, column, rail):
        """Join a contact column to the VSS or VDD rail with a local strap and a local cut."""
        x0, y0, x1, y1 = column
        cx = (x0 + x1) // 2
        half = self.rules["local_cut"] // 2
        # the strap runs on to half a spacing from the cell side, to give a narrow column's
        # strap the layer's least area; a mirrored neighbour's strap faces it there
        edge = self.rules["local_space"] // 2
        land = landing_width(self.rules) // 2
        sx0, sx1 = min(x0, cx - land), max(x1, cx + land)
        if rail == "VSS":
            cy = self.fp.rail_cut_y + half
            self.rect("local", sx0, edge, sx1, y1)
        else:
            cy = self.fp.height - self.fp.rail_cut_y - half
            self.rect("local", sx0, y0, sx1, self.fp.height - edge)
        self.local_via(cx, cy)

    def rgnd_track(self, x0, x1):
        """The RGND track from x0 to x1."""
        low, high = self.fp.rgnd
        return self.rect("h", x0, low, x1, high)

    def rgnd_drop(self, column):
        """Join a contact column to the RGND track with as many local cuts as the overlap holds.

        A column that does not reach the track is carried up to one cut at the track's centre."""
        x0, y0, x1, y1 = column
        cx = (x0 + x1) // 2
        r = self.rules
        half = r["local_cut"] // 2
        low, high = self.fp.rgnd
        first = max(low + r["h_local_cut_enclosure"], y0 + r["local_via_enclosure_end"]) + half
        last = min(high - r["h_local_cut_enclosure"], y1 - r["local_via_enclosure_end"]) - half
        grid = self.kit.grid_nm
        first = -(-first // grid) * grid
        if first > last:
            cy = self.kit.snap((low + high) / 2)
            self.rect("local", x0, min(y0, cy), x1, max(y1, cy))
            ys = [cy]
        else:
            pitch = r["local_cut"] + r["local_cut_space"]
            ys = [first + i * pitch for i in range((last - first) // pitch + 1)]
        for cy in ys:
            self.local_via(cx, cy)
        return ys

    def min_area(self, box, axis="y"):
        """A local box grown about its centre along axis until it meets the layer's least area."""
        x0, y0, x1, y1 = box
        least = self.rules["local_min_area"]
        if axis == "y":
            need = self.kit.snap(-(-least // (x1 - x0)))
            grow = max(0, self.kit.snap((need - (y1 - y0)) / 2))
            box = (x0, y0 - grow, x1, y1 + grow)
        else:
            need = self.kit.snap(-(-least // (y1 - y0)))
            grow = max(0, self.kit.snap((need - (x1 - x0)) / 2))
            box = (x0 - grow, y0, x1 + grow, y1)
        return self.rect("local", *box)

    def poly_contact(self, cx, cy, poly_axis, local_axis):
        """Poly pad, poly cut and nitride opening around (cx, cy); returns the local pad box.

        The poly and the local pad each reach further along their axis ('x' or 'y'), as the
        end enclosure rules ask on two opposite sides."""
        r = self.rules
        half = r["cut"] // 2
        side, end = r["cut_poly_enclosure"], r["cut_poly_enclosure_end"]
        px, py = (half + end, half + side) if poly_axis == "x" else (half + side, half + end)
        self.rect("poly", cx - px, cy - py, cx + px, cy + py)
        self.rect("poly_cut", cx - half, cy - half, cx + half, cy + half)
        if "npc" in self.kit.layers:
            e = r["npc_enclosure"]
            self.rect("npc", cx - half - e, cy - half - e, cx + half + e, cy + half + e)
        lend = r["local_cut_enclosure_end"]
        lx, ly = (half + lend, half) if local_axis == "x" else (half, half + lend)
        return (cx - lx, cy - ly, cx + lx, cy + ly)

    def frame(self, width, nfets=True, pfets=False, tap=False):
        """Rails, well and implant bands of a row cell of the given width."""
        fp = self.fp
        vss = self.rect("h", 0, 0, width, fp.rail)
        vdd = self.rect("h", 0, fp.height - fp.rail, width, fp.height)
        self.rect("well", 0, fp.well_y, width, fp.height)
        if tap:
            # where the kit draws both implants, a tap strip swaps the bands so that they
            # abut its neighbours'; otherwise each tie keeps its own implant, clear of the
            # neighbours' diffusion
            if "nimp" in self.kit.layers:
                self.rect("pimp", 0, 0, width, fp.implant_n_top)
                self.rect("nimp", 0, fp.implant_p_bottom, width, fp.height)
        else:
            if nfets and "nimp" in self.kit.layers:
                self.rect("nimp", 0, 0, width, fp.implant_n_top)
            if pfets:
                self.rect("pimp", 0, fp.implant_p_bottom, width, fp.height)
        self.pins["VDD"] = vdd
        self.pins["VSS"] = vss
        self.width = width

    def finish(self):
        bbox = [[0, 0], [self.width, self.fp.height]]
        pins = {net: {"xy": [[b[0], b[1]], [b[2], b[3]]], "role": role} for net, (role, b) in self.pins.items()}
        self.lib.export(self.design, bbox=bbox, pins=pins)
        return Cell(self.name, self.width, self.fp.height, dict(self.pins))


def via_landing(rules, cx, cy):
    """The local layer's landing under a local cut at (cx, cy), its end enclosure along y."""
    half = rules["local_cut"] // 2
    side, end = rules["local_via_enclosure"], rules["local_via_enclosure_end"]
    return (cx - half - side, cy - half - end, cx + half + side, cy + half + end)


def landing_width(rules):
    """Width of a local strap where a local cut lands on it."""
    return max(rules["local_width"], rules["local_cut"] + 2 * rules["local_via_enclosure"])


def margins(rules):
    """Distance from a cell side to an nfet diffusion and to a diffusion inside the well.

    A diffusion in the well keeps the well's enclosure to the side, so that a cell standing
    alone at the end of a row is clean too."""
    half = rules["diff_space"] // 2
    return half, max(half, rules["well_pdiff_enclosure"], rules["well_tap_enclosure"])


class Cell:
    """A finished cell: its outline, its pins as (role, box), its port order, the x
    positions that the cells above it join to, and the directions of ports that differ from
    the usual direction of their name."""

    def __init__(self, name, width, height, pins):
        self.name, self.width, self.height, self.pins = name, width, height, pins
        self.ports = ()
        self.anchors = {}
        self.directions = {}


def shift(box, dx):
    x0, y0, x1, y1 = box
    return (x0 + dx, y0, x1 + dx, y1)
