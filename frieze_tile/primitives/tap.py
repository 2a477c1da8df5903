from frieze_tile.devices import tie
from frieze_tile.primitives.common import Builder, margins

NAME = "sram8t_tap"
PORTS = ("VDD", "VSS")


def tap(lib, fp, grids, sizes, name=NAME):
    """A substrate tie to VSS in the nfet band and a well tie to VDD filling the well, one row high.

    The well tie keeps the well's enclosure to the cell's top edge as well as to its
    bottom, so that its well and everything the kit grows around it stay inside the cell."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    margin = margins(r)[1]
    width = lib.kit.snap(r["tap_width"] + 2 * margin)
    b.frame(width, tap=True)
    for kind, y0, y1, rail in (("ptap", fp.n_bottom, fp.n_top, "VSS"),
                               ("ntap", fp.well_tie_bottom, fp.height - r["well_tap_enclosure"], "VDD")):
        device = tie(lib, kind, r["tap_width"], y1 - y0)
        b.place(device.name, margin, y0)
        x0, c0, x1, c1 = device.column
        b.rail_drop((margin + x0, y0 + c0, margin + x1, y0 + c1), rail)
    cell = b.finish()
    cell.ports = PORTS
    return cell
