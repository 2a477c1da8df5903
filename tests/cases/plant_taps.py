"""Planted layouts of tests/test_taps.py, written into a test session's own folder.

No layout is committed: plant(folder) writes them all again for each session. The cells are
abstract boxes on the kit's layers, named like the cells of the real arrays, so the cases do
not depend on the array generator.
"""

from pathlib import Path

import klayout.db as kdb

from frieze_tile.kits import load_kit

WIDTH = 2000
HEIGHT = 3000
TAP_WIDTH = 1000
LIVE_ROWS = 2
# column kinds from left to right, with a tap strip between the live columns
COLUMNS = ("tap", "edge", "live", "live", "tap", "live", "live", "edge", "tap")
MARGIN = 50
# cell names of the release-1 arrays and of the VCG array, whose right dummies pass RWL and RGND
NAMES = {"tap": "sram8t_tap", "live": "sram8t_cell", "dummy": "sram8t_dummy", "through": "sram8t_dummy",
         "precharge": "sram8t_precharge"}
VCG_NAMES = {"tap": "sram8t_vcg_tap", "live": "sram8t_vcg_cell", "dummy": "sram8t_vcg_dummy",
             "through": "sram8t_vcg_dummy_through", "precharge": "sram8t_precharge"}


class Sheet:
    """One layout of one kit, with the abstract cells drawn once."""

    def __init__(self, kit):
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.dbu = kit.dbu_um
        self.top = self.layout.create_cell("sram8t_array")
        self.cells = {}

    def box(self, cell, role, x0, y0, x1, y1):
        # ihp-sg13g2 draws no n implant, so n diffusion is simply left outside the p implant
        if role in self.kit.layers:
            cell.shapes(self.layout.layer(*self.kit.layers[role])).insert(kdb.Box(x0, y0, x1, y1))

    def transistor(self, cell, x0, y0, x1, y1):
        self.box(cell, "diff", x0, y0, x1, y1)
        middle = (x0 + x1) // 2
        self.box(cell, "poly", middle - 75, y0 - 200, middle + 75, y1 + 200)

    def cell(self, name):
        if name in self.cells:
            return self.cells[name]
        cell = self.layout.create_cell(name)
        tap = name.endswith("_tap")
        width = TAP_WIDTH if tap else WIDTH
        self.box(cell, "boundary", 0, 0, width, HEIGHT)
        self.box(cell, "well", 0, 1700, width, HEIGHT)
        if tap:
            self.box(cell, "tap", 300, 300, 700, 900)
            self.box(cell, "pimp", 0, 0, width, 1400)
            self.box(cell, "tap", 300, 2000, 700, 2700)
            self.box(cell, "nimp", 0, 1700, width, HEIGHT)
        else:
            if name != "sram8t_precharge":
                self.transistor(cell, 300, 300, 1700, 900)
                self.box(cell, "nimp", 0, 0, width, 1400)
            self.transistor(cell, 300, 2000, 1700, 2700)
            self.box(cell, "pimp", 0, 1700, width, HEIGHT)
        self.cells[name] = cell
        return cell

    def place(self, name, x, y):
        self.top.insert(kdb.CellInstArray(self.cell(name).cell_index(), kdb.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))


def array(kit, omit=(), names=NAMES):
    """Tap strips, dummies on all four sides, the live cells and a precharge row on top.

    omit holds (row, column) places of the grid left empty, counted from the bottom left.
    """
    sheet = Sheet(kit)
    rows = ["dummy"] + ["live"] * LIVE_ROWS + ["dummy", "precharge"]
    right_edge = len(COLUMNS) - 2
    for row, kind in enumerate(rows):
        x = 0
        for column, part in enumerate(COLUMNS):
            if part == "tap":
                name = names["tap"]
            elif kind == "precharge":
                name = names["precharge"]
            elif kind == "live" and part == "live":
                name = names["live"]
            elif kind == "live" and column == right_edge:
                name = names["through"]
            else:
                name = names["dummy"]
            if (row, column) not in omit:
                sheet.place(name, x, row * HEIGHT)
            x += TAP_WIDTH if part == "tap" else WIDTH
    return sheet


def tap_and_diffusion(sheet, well, y, offset):
    """A tap and a diffusion whose far edge lies the latch-up distance plus offset from it.

    well chooses an n-tap and a p-diffusion inside a well of their own, or else a p-tap and
    an n-diffusion on the substrate. The diffusion lies level with the tap, so the distance
    is along x.
    """
    top = sheet.top
    far = 700 + round(sheet.kit.latchup_um / sheet.kit.dbu_um) + offset
    tap_implant, diffusion_implant = ("nimp", "pimp") if well else ("pimp", "nimp")
    if well:
        sheet.box(top, "well", 0, y - 500, far + 500, y + 1500)
    sheet.box(top, "tap", 300, y, 700, y + 1000)
    sheet.box(top, tap_implant, 0, y - 500, 1000, y + 1500)
    sheet.transistor(top, far - 400, y + 100, far, y + 900)
    sheet.box(top, diffusion_implant, far - 700, y - 500, far + 500, y + 1500)


def reach(kit, offset):
    """The clean array with a planted pair of each well type below it.

    The substrate pair lies more than twice the distance below the array, so no p-tap of the
    array reaches its diffusion.
    """
    sheet = array(kit)
    tap_and_diffusion(sheet, True, -5000, offset)
    tap_and_diffusion(sheet, False, -10000 - 2 * round(kit.latchup_um / kit.dbu_um), offset)
    return sheet


def block(kit, offset):
    """A periphery block without live cells or dummies: a planted pair of each well type alone."""
    sheet = Sheet(kit)
    tap_and_diffusion(sheet, True, -5000, offset)
    tap_and_diffusion(sheet, False, -10000 - 2 * round(kit.latchup_um / kit.dbu_um), offset)
    return sheet


def other_well(kit):
    """A p-diffusion in a well of its own beside an n-tap in the next well."""
    sheet = array(kit)
    top, y = sheet.top, -5000
    sheet.box(top, "well", 0, y - 500, 1200, y + 1500)
    sheet.box(top, "tap", 300, y, 700, y + 1000)
    sheet.box(top, "nimp", 0, y - 500, 1200, y + 1500)
    sheet.box(top, "well", 3200, y - 500, 5500, y + 1500)
    sheet.transistor(top, 3700, y + 100, 5000, y + 900)
    sheet.box(top, "pimp", 3200, y - 500, 5500, y + 1500)
    return sheet


def plant(folder):
    """Write every planted layout into folder, and return folder."""
    folder = Path(folder)
    last_row = LIVE_ROWS + 1
    live_rows = range(1, LIVE_ROWS + 1)
    live_columns = [c for c, part in enumerate(COLUMNS) if part == "live"]
    edges = [c for c, part in enumerate(COLUMNS) if part == "edge"]
    for name in ("sky130A", "ihp-sg13g2"):
        kit = load_kit(name)
        array(kit).write(folder / f"{name}_array.gds")
        reach(kit, -MARGIN).write(folder / f"{name}_reach_inside.gds")
        reach(kit, MARGIN).write(folder / f"{name}_reach_past.gds")
        other_well(kit).write(folder / f"{name}_other_well.gds")
        block(kit, -MARGIN).write(folder / f"{name}_block_inside.gds")
        block(kit, MARGIN).write(folder / f"{name}_block_past.gds")

    # the dummy edge depends on cell names only, so one kit is enough
    kit = load_kit("sky130A")
    sides = {
        "left": [(row, edges[0]) for row in live_rows],
        "right": [(row, edges[1]) for row in live_rows],
        "bottom": [(0, column) for column in live_columns],
        "top": [(last_row, column) for column in live_columns],
    }
    for side, omit in sides.items():
        array(kit, omit).write(folder / f"sky130A_no_{side}_dummies.gds")
    array(kit, names=VCG_NAMES).write(folder / "sky130A_vcg_array.gds")
    array(kit, sides["right"], VCG_NAMES).write(folder / "sky130A_vcg_no_right_dummies.gds")
    no_live = [(row, column) for row in live_rows for column in live_columns]
    array(kit, no_live).write(folder / "sky130A_no_live_cell.gds")
    Sheet(kit).write(folder / "sky130A_empty_block.gds")
    (folder / "garbled.gds").write_text("a text file, not a GDS stream\n")
    return folder
