from frieze_tile.devices.drawn import cut_rows
from frieze_tile.primitives.common import Builder, margins

NAME = "sram8t_tap"
PORTS = ("VDD", "VSS")


def tap(lib, fp, grids, sizes, name=NAME):
    """A substrate tie to VSS below the well and a well tie to VDD inside it, one row high."""
    b = Builder(lib, fp, grids, name)
    r = b.rules
    margin = margins(r)[1]
    width = lib.kit.snap(r["tap_width"] + 2 * margin)
    b.frame(width, tap=True)
    x0, x1 = margin, margin + r["tap_width"]
    cut = r["cut"]
    cx0 = (x0 + x1 - cut) // 2
    ext = r["local_cut_enclosure_end"]
    for y0, y1, rail in ((fp.n_bottom, fp.n_top, "VSS"), (fp.p_bottom, fp.p_top, "VDD")):
        b.rect("tap", x0, y0, x1, y1)
        rows = cut_rows(r, y1 - y0, lib.kit.grid_nm)
        for y in rows:
            b.rect("diff_cut", cx0, y0 + y, cx0 + cut, y0 + y + cut)
        column = (cx0, y0 + rows[0] - ext, cx0 + cut, y0 + rows[-1] + cut + ext)
        b.rect("local", *column)
        b.rail_drop(column, rail)
    cell = b.finish()
    cell.ports = PORTS
    return cell
