from laygo2.object.database import TemplateLibrary
from laygo2.object.technology import BaseTechnology

from frieze_tile.primitives.common import via_landing

TRACKS = ("Q", "QB", "WWL", "RWL")


class KitTechnology(BaseTechnology):
    """laygo2 technology of one kit: via templates from the library and the grids of one floorplan."""

    def __init__(self, lib, fp):
        self.lib, self.fp = lib, fp
        BaseTechnology.__init__(self, {"templates": {lib.kit.name: {}}, "grids": {lib.kit.name: grid_params(lib.kit, fp)}})

    def load_tech_templates(self, libname=None):
        tlib = TemplateLibrary(name=self.lib.kit.name)
        for name in ("via_local_h", "via_h_v"):
            tlib.append(via_template(self.lib, name))
        self.tech_templates = tlib
        return tlib


def via_template(lib, name):
    if lib.has(name):
        return lib.templates[name]
    r = lib.kit.rules
    role, size = {"via_local_h": ("local_cut", r["local_cut"]), "via_h_v": ("h_cut", r["h_cut"])}[name]
    half = size // 2

    def draw(cell):
        lib.box(cell, role, -half, -half, size - half, size - half)
        if name == "via_local_h":
            lib.box(cell, "local", *via_landing(r, 0, 0))

    return lib.add_cell(name, draw)


def grid_params(kit, fp):
    r, g = kit.rules, kit.grid_nm
    ys = [fp.tracks[name] for name in TRACKS]
    n = len(ys)
    track_ext = r["local_cut"] // 2 + r["h_local_cut_enclosure_end"]
    bitline_w = r["h_cut"] + 2 * r["v_cut_enclosure"]
    fine = {"scope": [0, g], "elements": [0]}
    return {
        "placement": {
            "type": "placement",
            "vertical": fine,
            "horizontal": {"scope": [0, fp.height], "elements": fp.placement_rows},
        },
        "tracks": {
            "type": "routing",
            "primary_grid": "horizontal",
            "vertical": dict(fine, width=[r["local_width"]], extension=[0], extension0=[0],
                             layer=[["local", "drawing"]], pin_layer=[["local", "pin"]], xcolor=[["not MPT"]]),
            "horizontal": {"scope": [0, fp.height], "elements": ys, "width": [fp.track_width] * n,
                           "extension": [track_ext] * n, "extension0": [track_ext] * n,
                           "layer": [["h", "drawing"]] * n, "pin_layer": [["h", "pin"]] * n,
                           "ycolor": [["not MPT"]] * n},
            "via": {"map": [["via_local_h"] * n]},
        },
        "bitlines": {
            "type": "routing",
            "primary_grid": "vertical",
            "vertical": dict(fine, width=[bitline_w], extension=[0], extension0=[0],
                             layer=[["v", "drawing"]], pin_layer=[["v", "pin"]], xcolor=[["not MPT"]]),
            "horizontal": {"scope": [0, fp.height], "elements": [0, fp.bitline_pad_y],
                           "width": [r["h_width"]] * 2, "extension": [0, 0], "extension0": [0, 0],
                           "layer": [["h", "drawing"]] * 2, "pin_layer": [["h", "pin"]] * 2,
                           "ycolor": [["not MPT"]] * 2},
            "via": {"map": [["via_h_v", "via_h_v"]]},
        },
    }


def technology(lib, fp):
    tech = KitTechnology(lib, fp)
    return tech.tech_grids
