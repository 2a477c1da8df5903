# IHP rule check

`frieze_tile.checks.ihp_rules` measures two rules of ihp-sg13g2 on every block whose wells are
tied. `make ihp-rules` runs it on sram8t_tile, the column sram8t_col16, the slices sram8t_slice_8,
_12, _13 and _16, and the four listed arrays of the default build, and a missing file stops it
with exit 2. The layers and derivations are those of the kit's KLayout deck in
`libs.tech/klayout/tech/drc`. The limits are read from
`frieze_tile/kits/ihp-sg13g2.toml`, the latch-up distance from `latchup_um` and the spacing rules
from the table `[wide_space]`. Every layout is flattened before it is measured.

## Rules

| rule | layers | requirement |
|---|---|---|
| LU.b | Activ, pSD, nSD.block, NWell, PWell.block | every part of an N+ area on the substrate lies within the latch-up distance of a substrate tie |
| M1.e, M1.f | Metal1 | the space beside a line wider than the rule's width, over a parallel run longer than the rule's run |
| M2.e to M5.e, M2.f to M5.f | Metal2 to Metal5 | as for Metal1, with the values of Mn.e and Mn.f |
| TM2.bR | TopMetal2, IND | as for Metal1, with TopMetal2 under IND taken out of the wide lines (a recommended rule) |

The output names each violation by its rule and its place in um, one line each, and the command
exits 1. It exits 0 when every layout is clean and 2 when a file is missing or garbled, has no
single top cell or no shape on any of the rules' layers, or when the kit is not ihp-sg13g2.

## Measurement

The substrate is everything outside NWell and PWell.block. N+ is Activ outside pSD and nSD.block
on the substrate, and a substrate tie is Activ inside pSD on the substrate, as nact_fet and ptap
of ihp-sg13g2.drc define them. Note that the deck also removes a ring 1 nm wide along the edge of
DigiSub from the substrate. The check leaves that ring out, because it moves no distance by more
than 1 nm.

For LU.b the ties are grown by a polygon inscribed in the circle of the latch-up distance, as in
the taps check, which is exact along x and y. Every N+ area with a part outside the grown ties is
reported with the distance from its farthest point to the nearest tie.

For the spacing rules a line is wide where it survives being shrunk by half the rule's width and
grown back, so a line exactly as wide as the threshold is not wide. Two facing edges break the
rule when one of them lies on a wide line, their Euclidean distance is below the space, and the
projection of one edge on the other is longer than the run. The projection of two parallel edges
is the length over which they overlap. This is the separation check of klayout.db between the
metal and its wide part, with the parameters of the deck. Where both facing edges lie on wide
lines, the metal edges under them shield the pair from that check, so the wide part is also
checked for space against itself. A violation is placed at the box between the two edges over
the stretch where they face each other, and the line gives the space and the length of that
stretch.

## Comparison with the kit's deck

Run ihp-rules-deck-1 (2026-12-25) ran the kit's deck on every planted layout that
`tests/cases/plant_ihp_rules.py` writes (203 layouts, leaving out the three that the check cannot
judge), one layout at a time, and then on the six blocks of the default build. Each run was

    .venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=FILE \
        --table=latchup --table=metal1 --table=metaln --table=topmetal2 \
        --mp=1 --density_thr=1 --run_dir=DIR

run_drc.py found KLayout 0.30.8 and read its rule values from `sg13g2_tech_mod.json`. The places
of the rules above in each report were compared with the places that the check reports on the
same layout, an edge pair of the deck being reduced to its facing stretch as above. The deck
flagged no other rule of these tables on any planted layout, and it found the six blocks clean,
as the check does.

| planted layouts | count | check | deck |
|---|---|---|---|
| every space at its limit, every run or width at its threshold, TopMetal2 under IND, N+ area on its limit, Activ in NWell or under a block | 138 | clean | clean |
| space, run and width one step past, narrow line on each of the four sides | 44 | one violation | the same place |
| N+ area wholly one step past the distance, on each of the four sides | 4 | one violation | the same place |
| N+ area beside p+ Activ in NWell | 1 | one violation | the same place |
| N+ area whose far edge lies one step past the distance, on each of the four sides, and a strip from half the distance to 1 um past it | 5 | one violation | not flagged |
| both lines one step wider than the threshold, on each rule and layer | 11 | one violation | not flagged |

The deck and the check differ on two kinds of layout, and neither is changed to match the other:

- LU.b. The deck grows the ties by the distance in steps of 0.5 um and flags an N+ area only when
  it does not touch the grown ties. An N+ area with any part within the distance therefore passes
  the deck, however far the rest of it lies. The rule speaks of any portion of N+Activ, so the
  check reports such an area.
- Spacing beside a wide line. The deck measures the metal against its own wide part with the
  default shielding. When both lines are wide, each facing edge of the wide part lies on an edge
  of the metal, which shields the pair, so two wide lines below the space over a long run pass
  the deck. The same klayout.db call without shielding finds the pair. The check adds the space
  check of the wide part against itself and reports it.

`test_the_kit_deck_flags_the_same_places` in `tests/test_ihp_rules.py` keeps part of this
comparison in pytest. It runs the deck on one violation of every rule and layer, on two N+ areas
wholly past the distance, on two layouts at the limit, and on seven layouts of the two kinds
above, which stay as listed misses (xfail) with their reasons. The 22 runs take about a minute.
