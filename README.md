# frieze-tile

frieze-tile generates a decoupled 8T SRAM bitcell, and the layout primitives it is built from, on
the open PDKs sky130A and ihp-sg13g2 from one Python source. Writes go through a 6T core. Reads are
single ended through a two-transistor read stack, so the storage nodes never see the read bitline.
Every cell is drawn by the project's own code, written once as layout and once as a SPICE
schematic from the same sizes, and checked by `signoff` in DRC, LVS and extraction against the
locked specification in `signoff/sram8t_<kit>.limits.toml`.

## Cells

This release generates the following cells on sky130A. The ihp-sg13g2 cells, the column and the
arrays are listed in `signoff/pending` until they are built.

| cell | content | signoff kind |
|---|---|---|
| sram8t_xhalf | one pull-up and one pull-down on a shared gate | row cell, checked between tap strips |
| sram8t_wpair | the write-access pair AXL and AXR on a shared WWL | row cell, checked between tap strips |
| sram8t_rstack | the read stack RDG and RDA in series | row cell, checked between tap strips |
| sram8t_tap | n-tap to VDD and p-tap to VSS, one row high | row cell |
| sram8t_cell | the bitcell, with Q and QB as labelled pins | row cell, checked between tap strips |
| sram8t_tile | one bitcell beside one tap strip, wells tied inside | block |

The bitcell's ports are WWL and RWL (wordlines, active high), WBL and WBLB (write bitlines), RBL
(read bitline, precharged high), VDD and VSS, and Q and QB, which are reached only by testbenches.

## Building and testing

Two commands cover normal use:

    make         # creates .venv when it is missing, then builds the default design
    make test    # pytest, the build, the own checks and a whole signoff run, then prints signoff/pending

`make build KIT=sky130A ROWS=16 COLS=16` builds one kit into `build/<kit>/` (GDS, SPICE and LEF).
The build stops with one line naming the input and what is allowed when the kit is not one of
sky130A and ihp-sg13g2, when rows or columns are not integers from 8 to 16, or when the sizes file
is missing, garbled, off the kit's grid or below a kit minimum. Nothing is written in that case.
The sizes are read from `designs/<kit>.toml`.

## Required tools

The project needs Python 3.11 with the packages in `pyproject.toml` (klayout, laygo2, PyYAML,
Jinja2, spicelib, numpy and pytest), the process kits under `$PDK_ROOT`, and the `signoff`
command, which runs the kit's KLayout and Magic DRC, Magic and netgen LVS, and extraction. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`. The test command accepts both and fails on anything else.

## Sign-off state

`signoff/pending` lists every unmet item and every part of the plan that is not built yet, each
with its reason. No release is cut while it holds a row.
