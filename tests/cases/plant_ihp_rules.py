"""Planted layouts of tests/test_ihp_rules.py, written into a test session's own folder.

No layout is committed: plant(folder) writes them all again for each session. Every limit and
threshold comes from the kit's technology file, and the cases lie on it or one grid step past.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from frieze_tile.kits import load_kit

KIT = load_kit("ihp-sg13g2")
STEP = int(round(KIT.grid_nm * 1e-3 / KIT.dbu_um))
# where the narrow line or the N+ area lies beside the wide line or the tie
SIDES = ("left", "right", "below", "above")
# a variant names the one measure that sits on its threshold, while the others lie a step past
VARIANTS = ("past", "space_inside", "run_inside", "width_inside")
OVERHANG = 1000
TIE = 1000
NPLUS = (400, 800)


def units(value_nm):
    return int(round(value_nm * 1e-3 / KIT.dbu_um))


@dataclass(frozen=True)
class Case:
    """A planted layout: the rule it breaks and where, or no rule for a clean one."""

    rule: str | None = None
    box: kdb.Box | None = None
    measure: int | None = None


class Sheet:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = KIT.dbu_um
        self.top = self.layout.create_cell("ihp_rules_case")

    def shape(self, role, box):
        self.top.shapes(self.layout.layer(*KIT.layers[role])).insert(box)

    def box(self, role, x0, y0, x1, y1):
        self.shape(role, kdb.Box(x0, y0, x1, y1))

    def write(self, path):
        self.layout.write(str(path))


def beside(side, across, length, offset, gap, depth):
    """A box depth deep at gap from a first box that starts at the origin and is across wide.

    Both run along y for left and right and along x for below and above, the new box over
    length from offset.
    """
    if side == "right":
        return kdb.Box(across + gap, offset, across + gap + depth, offset + length)
    if side == "left":
        return kdb.Box(-gap - depth, offset, -gap, offset + length)
    if side == "above":
        return kdb.Box(offset, across + gap, offset + length, across + gap + depth)
    return kdb.Box(offset, -gap - depth, offset + length, -gap)


def wide_pair(role, entry, side, variant, narrow_wide=False):
    """A wide line and a line beside it, with space, run and width on or one step past their thresholds.

    The line beside is exactly as wide as the threshold, so it is no wide line itself, unless
    narrow_wide makes both lines wide. The wide line runs past it at both ends.
    """
    space, width, run = (units(entry[key]) for key in ("space", "width", "run"))
    gap = space if variant == "space_inside" else space - STEP
    length = run if variant == "run_inside" else run + STEP
    wide = width if variant == "width_inside" else width + STEP
    other = wide if narrow_wide else width

    sheet = Sheet()
    extent = length + 2 * OVERHANG
    line = kdb.Box(0, 0, wide, extent) if side in ("left", "right") else kdb.Box(0, 0, extent, wide)
    sheet.shape(role, line)
    sheet.shape(role, beside(side, wide, length, OVERHANG, gap, other))
    if variant != "past":
        return sheet, Case()
    return sheet, Case(entry["layers"][role], beside(side, wide, length, OVERHANG, 0, gap), gap)


def tie_and_nplus(side, variant):
    """A substrate tie and an N+ area beside it.

    The far edge of the N+ area lies the latch-up distance from the tie (inside) or one step
    more (past), or else its near edge lies one step past the distance (beyond).
    """
    limit = int(round(KIT.latchup_um / KIT.dbu_um))
    enclosure = KIT.rules["implant_diff_enclosure"]
    depth, length = NPLUS
    near = {"inside": limit - depth, "past": limit + STEP - depth, "beyond": limit + STEP}[variant]
    sheet = Sheet()
    sheet.box("diff", 0, 0, TIE, TIE)
    sheet.box("pimp", -enclosure, -enclosure, TIE + enclosure, TIE + enclosure)
    nplus = beside(side, TIE, length, (TIE - length) // 2, near, depth)
    sheet.shape("diff", nplus)
    return sheet, Case() if variant == "inside" else Case("LU.b", nplus, near + depth)


def nplus_strip():
    """An N+ strip that starts halfway to the latch-up distance from a tie and ends 1 um past it."""
    limit = int(round(KIT.latchup_um / KIT.dbu_um))
    sheet = Sheet()
    sheet.box("diff", 0, 0, TIE, TIE)
    sheet.box("pimp", 0, 0, TIE, TIE)
    _, length = NPLUS
    strip = kdb.Box(TIE + limit // 2, (TIE - length) // 2, TIE + limit + 1000, (TIE + length) // 2)
    sheet.shape("diff", strip)
    return sheet, Case("LU.b", strip, limit + 1000)


def tie_in_well():
    """p+ Activ inside NWell, which is no substrate tie, beside an N+ area on the substrate."""
    sheet = Sheet()
    sheet.box("well", -1000, -1000, TIE + 1000, TIE + 1000)
    sheet.box("diff", 0, 0, TIE, TIE)
    sheet.box("pimp", 0, 0, TIE, TIE)
    nplus = kdb.Box(TIE + 3000, 0, TIE + 3400, TIE)
    sheet.shape("diff", nplus)
    return sheet, Case("LU.b", nplus)


def far_areas_not_judged():
    """A tie, and three Activ areas far past the distance: in NWell, under nSD.block and under PWell.block."""
    far = 3 * int(round(KIT.latchup_um / KIT.dbu_um))
    sheet = Sheet()
    sheet.box("diff", 0, 0, TIE, TIE)
    sheet.box("pimp", 0, 0, TIE, TIE)
    for k, cover in enumerate(("well", "nsd_block", "pwell_block")):
        x = far + 5000 * k
        sheet.box("diff", x, 0, x + 1000, TIE)
        sheet.box(cover, x - 1000, -1000, x + 2000, TIE + 1000)
    return sheet, Case()


def wide_under_inductor(entry):
    """The TM2.bR violation with its wide line under IND, which takes it out of the wide lines."""
    role = next(iter(entry["layers"]))
    sheet, _ = wide_pair(role, entry, "right", "past")
    wide = units(entry["width"]) + STEP
    sheet.box(entry["unless"], -1000, -1000, wide + 1000, units(entry["run"]) + STEP + 2 * OVERHANG + 1000)
    return sheet, Case()


def wide_cases():
    """Every rule of [wide_space] on every one of its layer roles, as (role, entry)."""
    return [(role, entry) for entry in KIT.extra["wide_space"].values() for role in entry["layers"]]


def plant(folder):
    """Write every planted layout into folder and return the cases by file name."""
    folder = Path(folder)
    cases = {}

    def keep(name, made):
        sheet, case = made
        sheet.write(folder / name)
        cases[name] = case

    for role, entry in wide_cases():
        rule = entry["layers"][role]
        for side in SIDES:
            for variant in VARIANTS:
                keep(f"{rule}_{side}_{variant}.gds", wide_pair(role, entry, side, variant))
        keep(f"{rule}_both_wide.gds", wide_pair(role, entry, "right", "past", narrow_wide=True))
    keep("TM2.bR_inductor.gds", wide_under_inductor(KIT.extra["wide_space"]["TM2.bR"]))

    for side in SIDES:
        for variant in ("inside", "past", "beyond"):
            keep(f"LU.b_{side}_{variant}.gds", tie_and_nplus(side, variant))
    keep("LU.b_strip.gds", nplus_strip())
    keep("LU.b_tie_in_well.gds", tie_in_well())
    keep("LU.b_not_judged.gds", far_areas_not_judged())

    # inputs the check cannot judge
    two = Sheet()
    two.box("local", 0, 0, 1000, 1000)
    two.top = two.layout.create_cell("second_top")
    two.box("local", 0, 0, 1000, 1000)
    two.write(folder / "two_tops.gds")
    blank = Sheet()
    blank.box("boundary", 0, 0, 1000, 1000)
    blank.write(folder / "nothing_to_judge.gds")
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    return cases
