# frieze-tile

frieze-tile generates a decoupled 8T SRAM bitcell, and the layout primitives it is built from, on
the open PDKs sky130A and ihp-sg13g2 from one Python source. Writes go through a 6T core. Reads are
single ended through a two-transistor read stack, so the storage nodes never see the read bitline.
Every cell is drawn by the project's own code, written once as layout and once as a SPICE
schematic from the same sizes, and checked by `signoff` in DRC, LVS and extraction against the
locked specification in `signoff/sram8t_<kit>.limits.toml`.

## Cells

This release generates the following cells on sky130A and on ihp-sg13g2, from the same cell code.
What is not built yet (the access and pattern benches and most views) is listed in
`signoff/pending`.

| cell | content | signoff kind |
|---|---|---|
| sram8t_xhalf | one pull-up and one pull-down on a shared gate | row cell, checked between tap strips |
| sram8t_wpair | the write-access pair AXL and AXR on a shared WWL | row cell, checked between tap strips |
| sram8t_rstack | the read stack RDG and RDA in series | row cell, checked between tap strips |
| sram8t_tap | n-tap to VDD and p-tap to VSS, one row high | row cell |
| sram8t_cell | the bitcell, with Q and QB as labelled pins | row cell, checked between tap strips |
| sram8t_precharge | the precharge pfet of one RBL in the fingers of the pre size, gate PRE_N, as wide as the bitcell | row cell, checked between tap strips |
| sram8t_dummy | the bitcell with WWL, RWL and QB tied to VSS, so that it stores a 1 | row cell, checked between tap strips |
| sram8t_tile | one bitcell beside one tap strip, wells tied inside | block |
| sram8t_col16 | one column of 16 cells with its dummies, precharge, taps and guard ring | block |
| sram8t_array_8x8, _12x8, _13x9, _16x16 | arrays of R rows and C columns | block |

The bitcell's ports:

| port | direction | function |
|---|---|---|
| WWL | input | write wordline, active high |
| RWL | input | read wordline, active high |
| WBL, WBLB | inout | write bitlines, complementary during a write |
| RBL | output | read bitline, precharged high |
| VDD, VSS | supply | cell supply and ground |
| Q, QB | inout | storage nodes, for testbenches only |

WWL opens the write port of every cell in its row, so a write always writes the whole row, and
every column must drive complementary values on WBL and WBLB while WWL is high. Holding both
bitlines of a column high does not mask the write. It puts those cells in a 6T read disturb,
which no row of the specification bounds, so their data is not guaranteed (`doc/masked_write.md`).
A model of the array stores an unknown value in such a cell.

## Arrays

An array places the bitcell in R rows and C columns (each from 8 to 16), with rows mirrored in y
so that neighbouring rows share their rails and wells. A ring of dummy cells surrounds the live
cells, a row of precharge cells heads every column above the top dummy row, and a p-tap guard
ring to VSS surrounds the whole. Tap strips stand at both sides and between columns, as few as
keep every diffusion within the kit's latch-up distance D of a tap of its own well, so their
pitch lies between D and 2D. Every tap strip carries a VDD strap that joins the VDD rails of
all rows, and the VSS rails run out to the guard ring. The dummy rows sit on the column
bitlines with their wordlines tied to VSS, and the dummy columns have bitlines of their own,
which are precharged like the live ones. Every dummy has QB strapped to VSS. It holds Q high
from power-up, and its read stack stays off.

| port | width | function |
|---|---|---|
| WWL[R-1:0], RWL[R-1:0] | R | write and read wordlines |
| WBL[C-1:0], WBLB[C-1:0] | C | write bitlines |
| RBL[C-1:0] | C | read bitlines |
| PRE_N | 1 | precharge, active low |
| VDD, VSS | supply | |

The array GDS keeps one level of hierarchy (sram8t_cell, sram8t_dummy, sram8t_precharge and
sram8t_tap), so that `make taps` can tell the live cells from the dummies. That check
(`frieze_tile.checks.taps`) reads the list of built arrays and the column, and fails when a
diffusion lies farther than D from a tap of its own well or when the dummies are missing on a
side. It exits 2 when it cannot judge a file.

On ihp-sg13g2, `make ihp-rules` (`frieze_tile.checks.ihp_rules`) measures two of the kit's rules on
the tile, the column and the listed arrays, with the layers and derivations of the kit's KLayout
deck. LU.b asks every part of an N+ area outside NWell to lie within the latch-up distance of a
substrate tie, which is p+ Activ on the substrate. M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and
TM2.bR ask a larger space beside a wide line over a long parallel run, with the values of the
table `[wide_space]` in `frieze_tile/kits/ihp-sg13g2.toml`. The check prints one line for each
violation with the rule and its place and exits 1, and it exits 2 when it cannot judge a file or
is given another kit. `doc/ihp_rules.md` describes the measurement and compares it with the kit's
deck, which misses two kinds of violation that the check reports.

## Sizing

`designs/<kit>.toml` is written by `python -m frieze_tile.sizing --kit <kit> --jobs N`, which
sweeps the schematic at all fifteen corners of the specification. It chooses the pull-up length
and the pull-down and access widths that maximise the smaller relative margin of hold SNM and
write margin, then the narrowest read stack whose estimated access time is half the limit.
`doc/sizing.md` gives the chosen sizes and the margins at every corner, naming its runs.

The section `[pre]` of the same file sizes the precharge pfet by the width of one finger (`w_um`),
its length (`l_um`) and the number of fingers (`fingers`). It is written by hand, not by the
sizing tool. The device is the one that the kit's `[mos.pre]` names, with its own least width and
length. On sky130A that is the low-threshold pfet sky130_fd_pr__pfet_01v8_lvt, drawn under the
kit's lvtn implant, because the standard pfet restores RBL too slowly at the slow pfet corners.
On ihp-sg13g2 it is sg13_lv_pmos, as for the pull-ups. The fingers stand in the pfet band of the
row and grow upwards where `w_um` is wider than the pull-up.

## Cell benches

The benches run in signoff on the extracted sram8t_tile at every corner of their rows. Each is
a Jinja2 deck template in `frieze_tile/benches/`, run in batch ngspice through spicelib with one
thread, and prints its figures as `name = value`.

| bench | method | figures |
|---|---|---|
| hold | Q and then QB forced through a resistor while the other node is read; SNM is the side of the largest square in the smaller lobe of the butterfly. Leakage is VDD times the current from VDD, WBL, WBLB and RBL held at VDD, for the worse stored value | snm_mv, leakage_nw |
| write | WWL ramps slowly to twice VDD with the bitlines set to flip the cell, writing 0 and then 1; the margin is VDD less WWL where Q and QB cross, worse of the two | margin_mv |
| read | read stack current with RWL and RBL at VDD and QB high, over 15 times the worse off current with RWL low | current_ratio |
| drv | bisection on the supply, to 5 mV, for the lowest supply at which both lobes of the butterfly stay open | drv_v |

After the signoff runs, `make test` compares figures at tt_27 with a second method on the
schematic or with the printed currents (`tests/after_signoff/`): hold SNM against two series
noise sources stepped until the cell flips, write margin against a DC sweep of WWL, leakage and
the read ratio against their printed currents, and DRV against operating points 10 mV above and
below it.

## Building and testing

Two commands cover normal use:

    make         # creates .venv when it is missing, then builds the default design
    make test    # pytest, the build of both kits, the own checks (make ties, make taps,
                 # make ihp-rules), a whole signoff run of each kit in parallel, the second-method
                 # checks, then prints signoff/pending

`make build KIT=sky130A ROWS=16 COLS=16` builds one kit into `build/<kit>/` (GDS, SPICE and LEF),
with the array of the size asked for beside the listed ones.
The build stops with one line naming the input and what is allowed when the kit is not one of
sky130A and ihp-sg13g2, when rows or columns are not integers from 8 to 16, when the sizes file is
missing, garbled, off the kit's grid or below a kit minimum, or when the precharge fingers do not
fit the precharge cell. For the last, the line gives the most fingers and the widest finger that
fit. Nothing is written in that case.
The sizes are read from `designs/<kit>.toml`; on ihp-sg13g2 they lie on a 10 nm grid, because the
kit's transistor PCell draws no contacts on a narrow finger off that grid.

The kits differ only in their technology data (`frieze_tile/kits/<kit>.toml`), their grids and
their sizes. sky130A transistors and ties are drawn with klayout.db, since that kit's KLayout PCell
library does not run here. ihp-sg13g2 transistors and ties are the kit's SG13_dev PCells (nmos,
pmos, ntap1, ptap1), made in the build's own process with `KLAYOUT_PATH` set to the kit's
`libs.tech/klayout` and the layout's technology set to sg13g2, then flattened into the project's
cells; the build needs `PDK_ROOT` for them.

## Required tools

The project needs Python 3.11 with the packages in `pyproject.toml` (klayout, laygo2, PyYAML,
Jinja2, spicelib, numpy and pytest), ngspice for the benches and the sizing, the process kits
under `$PDK_ROOT`, and the `signoff`
command, which runs the kit's KLayout and Magic DRC, Magic and netgen LVS, and extraction. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`. The test command runs `signoff run` on
`signoff/sram8t_sky130.toml` and `signoff/sram8t_sg13g2.toml` in parallel, each under a time-out
of 50 minutes, accepts only exit 0 with a last line of `SIGNOFF PASS` or `SIGNOFF OPEN` from both,
and fails on anything else.

## Sign-off state

`signoff/pending` lists every unmet item and every part of the plan that is not built yet, each
with its reason. No release is cut while it holds a row.
