# frieze-tile

frieze-tile generates a decoupled 8T SRAM bitcell, and the layout primitives it is built from, on
the open PDKs sky130A and ihp-sg13g2 from one Python source. Writes go through a 6T core. Reads are
single ended through a two-transistor read stack, so the storage nodes never see the read bitline.
Every cell is drawn by the project's own code, written once as layout and once as a SPICE
schematic from the same sizes, and checked by `signoff` in DRC, LVS and extraction against the
locked specification in `signoff/sram8t_<kit>.limits.toml`.

## Cells

This release generates the following cells on sky130A and on ihp-sg13g2, from the same cell code.
The cells of the second release that are not built yet are listed in `signoff/pending`.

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
| sram8t_slice_8, _12, _13, _16 | two live columns of 8, 12, 13 or 16 cells with a tap strip between them, dummies, precharge, taps and guard ring, on which the arrays' Liberty is characterised. They have no views of their own | block |
| sram8t_vcg_cell | the bitcell with the source of RDG on the row's virtual ground RGND | row cell, checked between tap strips |
| sram8t_vcg_dummy | the VCG bitcell with WWL, RWL, RGND and QB tied to VSS | row cell, checked between tap strips |
| sram8t_vcg_dummy_through | the VCG dummy at the end of a live row, with WWL and QB tied to VSS and RWL and RGND passing across it | row cell, checked between tap strips |
| sram8t_vcg_precharge | the precharge cell one VCG row high (ihp-sg13g2 only, since sky130A's VCG row has release 1's height and uses sram8t_precharge) | row cell, checked between tap strips |
| sram8t_vcg_tap | the tap strip one VCG row high | row cell |
| sram8t_foot | the foot driver of one row, an inverter from RWL to RGND | row cell, checked between tap strips |
| sram8t_vcg_tile | one VCG cell, one tap strip and one foot driver, wells tied inside | block |
| sram8t_vcg_array_16x16 | 16 rows and 16 columns of VCG cells with a foot driver at the end of every row, dummies, precharge, taps and guard ring | block |
| sram8t_inv, sram8t_nand2, sram8t_nand3 | an inverter and NAND gates of two and three inputs, one VCG row high | row cell, checked between tap strips |
| sram8t_dff | a static master-slave flip-flop on the rising edge of CLK, one VCG row high | row cell, checked between tap strips |
| sram8t_logic_rows | three rows of the logic cells between VCG tap strips, in which each stands beside the others | block |
| sram8t_predecode_2x4, sram8t_predecode_3x8 | predecoders of two bits into four lines, gated by an enable, and of three bits into eight lines | block |
| sram8t_rowdec_16, sram8t_rowdec_32 | the write and the read row decoder of 16 or 32 rows side by side, with their predecoders, select gates and wordline drivers, one VCG row high a row | block |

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
(`frieze_tile.checks.taps`) reads the listed arrays, the column sram8t_col16 and the slices
sram8t_slice_8, _12, _13 and _16 and the VCG array of both kits, and fails when a diffusion lies farther than D from a
tap of its own well or when the dummies are missing on a side. It exits 2 when it cannot judge a
file. With `--periphery` it judges blocks that have no dummies, such as the row decoders, for
the distance alone, and it cannot judge a file that places a live cell in that mode.

On ihp-sg13g2, `make ihp-rules` (`frieze_tile.checks.ihp_rules`) measures two of the kit's rules on
the tile, the column, the slices and the listed arrays, with the layers and derivations of the kit's
KLayout deck. LU.b asks every part of an N+ area outside NWell to lie within the latch-up distance
of a substrate tie, which is p+ Activ on the substrate. M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and
TM2.bR ask a larger space beside a wide line over a long parallel run, with the values of the table
`[wide_space]` in `frieze_tile/kits/ihp-sg13g2.toml`. The check prints one line for each violation
with the rule and its place and exits 1, and it exits 2 when it cannot judge a file or is given
another kit. `doc/ihp_rules.md` describes the measurement and compares it with the kit's deck, which
misses two kinds of violation that the check reports.

## Read port with a virtual cell ground

The cells of the second release's read port are drawn by the same code as the bitcell, on a
floorplan with one more row track, RGND, in the track layer (met1 on sky130A, Metal2 on
ihp-sg13g2). RGND lies between the bitline pads and the Q track and takes all the room that
they leave, but at least a track's width, because it carries the read current of a whole row.
On sky130A it is 1.69 um wide and the VCG row keeps the height of release 1. On ihp-sg13g2
there is no such room, so RGND is one track wide and the VCG row is 0.39 um higher, with every
track and band moved up by that step. The release-1 floorplan and cells are left exactly as
they were.

| cell | width x height (sky130A) | width x height (ihp-sg13g2) |
|---|---|---|
| sram8t_vcg_cell, sram8t_vcg_dummy, sram8t_vcg_dummy_through | 5.83 x 6.335 um | 6.67 x 3.67 um |
| sram8t_vcg_precharge | not drawn (sram8t_precharge serves) | 6.67 x 3.67 um |
| sram8t_vcg_tap | 0.77 x 6.335 um | 1.22 x 3.67 um |
| sram8t_foot | 21.49 x 6.335 um | 25.435 x 3.67 um |
| sram8t_vcg_tile | 28.09 x 6.335 um | 33.325 x 3.67 um |
| sram8t_vcg_array_16x16, guard ring included | 132.36 x 122.445 um | 153.535 x 71.67 um |

sram8t_vcg_cell has the ports of sram8t_cell and RGND after RWL. RDG's source column meets the
RGND track by local cuts where the two overlap (sky130A), or through a local strap up to the
track (ihp-sg13g2). RGND spans the cell, so that the cells of a row share it by abutment as they
share WWL and RWL. In sram8t_vcg_dummy it stops a track spacing short of both sides and is tied
to VSS by the strap that ties QB and the wordlines.

sram8t_foot is the foot driver of one row: FN from RGND to VSS and FP from RGND to VDD, both
gates on RWL. RWL and RGND lie on the cell's row tracks and reach both sides, so the foot abuts
the end of a row. FP stands on the pfet band at the cell's left side, and FN on the nfet band
right of it as one diffusion in the fingers of its size. Each keeps its own gate length, and
their gates meet a poly bridge between the bands, which a contact left of FP joins to the RWL
track. FP's drains are strapped down past the bridge to the RGND track, and FN's meet it where
they overlap. A substrate tie to VSS stands at the foot's right side. The tile and the array
place the tap strip left of the foot, with RWL and RGND carried over it, so FP's well is tied by
the strip and every FN finger lies within the latch-up distance of the strip's p-tap or the
foot's own. Every finger is a device of its own in the schematic, and no device carries a
multiplier.

FN and FP are the kit's foot devices, `[mos.foot_n]` and `[mos.foot_p]` of its technology file.
On sky130A both are the low-threshold devices (sky130_fd_pr__nfet_01v8_lvt and
sky130_fd_pr__pfet_01v8_lvt, whose least length is 0.35 um), under one lvtn box that covers
both and runs on to a cell edge where a mirrored row's box faces it. The bitcell, the tap strips
and the dummies keep the kit's standard devices. On ihp-sg13g2 they are sg13_lv_nmos and
sg13_lv_pmos, because the kit has no low-threshold device among its low-voltage models.

The foot's sizes are the table `[foot]` of `designs/<kit>.toml`. It holds `nfet` and `pfet`,
each with the width of one finger (`w_um`), the length (`l_um`) and the number of fingers
(`fingers`). A finger must fit its band of the row, and the build names the widest that fits
when it does not. The designs files hold the sizes that run foot-sizing-2 chose for a row of 16
at its end (see Foot sizing).

| kit | FN | FP |
|---|---|---|
| sky130A | 40 x 2.6/0.15 um, sky130_fd_pr__nfet_01v8_lvt | 3 x 2.6/0.35 um, sky130_fd_pr__pfet_01v8_lvt |
| ihp-sg13g2 | 42 x 0.9/0.13 um, sg13_lv_nmos | 3 x 0.88/0.13 um, sg13_lv_pmos |

A sizes file without `[foot]` builds the cells of release 1 only.

### The VCG array

sram8t_vcg_array_16x16 is drawn by the array code of release 1 from the VCG cells, with the same
plan of tap strips, dummy ring, precharge row and guard ring. Each live row ends at a foot
driver, which stands right of the last tap strip, beyond the right dummy column. The dummies
of that column in the live rows are sram8t_vcg_dummy_through, which carries RWL and RGND across
to the foot. Its WWL is cut short of both sides and tied to VSS with QB, so the dummy stores a 1
and RDG's gate is held low, and its read stack stays off while RWL passes. An h strap joins QB to
WWL, and because RGND lies between QB and the rail, a v strap carries the tie over RGND down to
the VSS rail. The foot column is empty in the dummy rows and the precharge row, and the VSS rails
run over it to the guard ring. Every tap strip between two live columns carries WWL, RWL and RGND
of each live row, and the last tap strip carries RWL and RGND to the foot.

The foot stands outside the dummy ring so that the live cells keep dummies on all four sides,
exactly as in release 1, and no live cell has the foot's wide diffusion beside it. A foot inside
the ring would stand between the last live column and the right dummies and break the dummy edge
on that side. The foot's diffusions have the last tap strip on their left, as in the VCG tile,
and the guard ring's p-tap on their right, so FN lies nearer a p-tap than in the tile, and
`make taps` measures every diffusion of the array against D.

The array's ports are those of the release-1 arrays with the virtual ground of every row after
RWL, so that benches can probe it. RGND is driven inside the array by the foot, so its LEF pins
are outputs. Each RGND pin lies on the first live cell of its row, like the wordlines.

| port | width | function |
|---|---|---|
| WWL[15:0], RWL[15:0] | 16 | write and read wordlines |
| RGND[15:0] | 16 | virtual ground of each row, driven by its foot |
| WBL[15:0], WBLB[15:0] | 16 | write bitlines |
| RBL[15:0] | 16 | read bitlines |
| PRE_N | 1 | precharge, active low |
| VDD, VSS | supply | |

The GDS keeps one level of hierarchy (sram8t_vcg_cell, sram8t_vcg_dummy,
sram8t_vcg_dummy_through, sram8t_vcg_tap, sram8t_foot and the precharge cell), and
`frieze_tile.checks.taps` counts the VCG cells as live cells and both VCG dummies as dummies. On
sky130A the precharge row holds release 1's sram8t_precharge, drawn on the same floorplan. On
ihp-sg13g2 the VCG row is higher, so the row holds sram8t_vcg_precharge, the same cell drawn one
VCG row high.

### Signoff of the VCG cells

The configurations `signoff/sram8t_vcg_sky130.toml` and `signoff/sram8t_vcg_sg13g2.toml` list
the VCG cells and the VCG array beside the locked VCG limits, and `make signoff` runs them after
the release-1 configurations. The array is extracted with resistance (`parasitics = "rc"`),
because RGND runs the length of a row to the foot. `make ties` reads the VCG tap strip and tile,
`make taps` the VCG array, and `make ihp-rules` the VCG tile and array. The LEF abstract of each
VCG row cell is written on the site `sram8t_vcg_site`, one VCG row high, and the row cells' and
the array's LEF are committed in `views/<kit>/` with the others.

The hold, write, drv and settle benches of release 1 run on the extracted sram8t_vcg_tile
(`--cell sram8t_vcg_tile`). RWL is held low, so the tile's foot holds RGND at VDD. The tile's
leakage power includes the foot's, which a whole row shares. The read bench of the port
(`vcg_read`) takes the read current with RWL high and the stored 0 on the tile's own foot, and
the leakage of an unaccessed cell from DC sweeps of RBL from 0 V to VDD with RWL low at both
stored values. The largest magnitude over both sweeps divides the read current 15 times for
current_ratio and 31 times for current_ratio_32. Both directions count, because with RGND at
VDD a cell that stores 0 drives current into a falling RBL.

| row | sky130A, worst | ihp-sg13g2, worst |
|---|---|---|
| hold_snm (100 mV or more) | 231.1 mV at fs_125 | 302.9 mV at ff_125 |
| write_margin (80 mV or more) | 139.0 mV at fs_125 | 194.1 mV at sf_m40 |
| read_current_ratio (100 or more) | 38206 at sf_125 | 733 at ff_125 |
| read_current_ratio_32 (100 or more) | 18487 at sf_125 | 355 at ff_125 |
| drv (0.4 V or less) | 0.350 V at fs_27 | 0.142 V at fs_27 |
| hold_snm_mismatch (60 mV or more, mean less 3 sigma of 40) | 287.9 mV at tt_27 | 312.8 mV at tt_27 |
| write_settle (the write-to-read time) | 12.04 ns at sf_m40 | 0.162 ns at ss_125 |

The figures come from run vcg-so-1 (`tools/signoff-all` on both VCG configurations of commit
3436f58, on three cores), which ended SIGNOFF OPEN on both kits with every row above met.

The access bench of the array (`vcg_access`) reads row 0 of the extracted sram8t_vcg_array_16x16
twice, each time in every column at once. Every cell starts in its value by `.ic` and every RBL
at 0 V, then PRE_N is low for the least PRE_N low time and RWL rises after the longest wait, as
in release 1. In the first read row 0 stores 0 in every column, so the whole row's current flows
through RGND and the foot, and every other cell of the column stores 0, which charges a falling
RBL through its off RDA. In the second, row 0 stores 0 and 1 in alternate columns and the other
cells store 1. The access time is the slowest column of either read, by the 50 mV criterion of
release 1, and RGND is printed at the far end of the row when the slowest 0 of each read passes
50 mV. The deck puts a shunt at every node, 1e15 ohm on sky130A and 1e12 ohm on ihp-sg13g2,
without which the operating point fell back to gmin stepping and took 12 minutes on sky130A and
failed at ss_m40 on ihp-sg13g2. The bench is not in the configurations, because a read of the
rc-extracted array takes minutes (`signoff/pending`).
`python -m frieze_tile.studies.vcg_access --kit KIT --corners LIST --run NAME --jobs N` runs it
outside signoff on the array that `signoff extract` makes with the kit's VCG configuration, and
keeps each corner's figures in `build/studies/vcg_access/NAME/KIT/results.csv`. Runs
vcg-access-5 (sky130A) and vcg-access-6 (ihp-sg13g2) gave these figures at the five corners of
the locked rows, with the drawn foot of the designs files.

| corner | sky130A access (ns) | sky130A RGND (mV) | ihp-sg13g2 access (ns) | ihp-sg13g2 RGND (mV) |
|---|---|---|---|---|
| tt_27 | 3.711 | 5.4 | 1.843 | 2.3 |
| ss_m40 | 6.200 | 4.2 | 3.289 | 2.8 |
| ff_125 | 3.012 | 5.5 | 1.279 | 2.3 |
| sf_m40 | 4.235 | 2.4 | 2.553 | 1.4 |
| fs_m40 | 6.117 | 3.6 | 1.541 | -2.9 |

The access time is the slowest column, always in the read of the row of zeros, and RGND is
taken at the far end of that row when its slowest column passes 50 mV. The slowest was
column 3 at every corner on both kits, and on sky130A at ss_m40 the row's columns read within
3.8% of one another. On ihp-sg13g2 the read meets the 5 ns limit at every corner. On sky130A it misses the limit at
ss_m40 and fs_m40, where the foot holds RGND within 4.2 mV and is no longer the limit. The read
stack itself is slow there, and the fall of RGND couples QB down to 0.80 V through RDG's gate
(design review G1). The same corners gave 8.390 and 8.980 ns with the foot's starting sizes (run
vcg-access-2), 7.784 ns at ss_m40 with the low-threshold foot (run vcg-access-3) and 6.197 ns
with the VSS straps at the feet (run vcg-access-4, design review G2). RBL before RWL stayed at
899.8 mV or more on sky130A and 803.8 mV or more on ihp-sg13g2.

The bench's largest time step of 0.5 ns leaves its access times somewhat high. At ihp-sg13g2
tt_27 the deck of the row of zeros gave 1.785 ns with a largest step of 0.1 ns against 1.881 ns
with the bench's own, because the 50 mV crossing is interpolated between time points that lie
up to 0.5 ns apart, while RBL before RWL agreed within 0.03% (run vcg-access-speed-1, CI budget,
"Run time of one access deck"). The same run found no setting of ngspice that shortens a read
and keeps its figures.

`make vcg-second RUN=NAME` (`python -m frieze_tile.studies.vcg_access_second`) compares the
access time of a study run at ihp-sg13g2 tt_27 with the integral of C dV / I on RBL, on the
netlist and model header of the same run. It takes the slowest column of the row of zeros and
RGND at the far end of the row when that column passed 50 mV (row0_most_rgnd_mv), both from the
run's kept figures. I is the DC current into the column's RBL with RWL of row 0 at the supply,
RGND[0] held at that level through its port and the foot left in place, and C is the
small-signal capacitance of the same RBL at each bias. Every cell stores 0, and the other RBLs
follow the swept one, as in the whole-row read. The integral runs from the supply down to 50 mV.
The bench times a read from RWL at half the supply, so half of RWL's edge (0.1 ns) is added to
the integral, which counts no discharge until RWL reaches the supply and so bounds the read from
above by at most that half edge. The bench's time_ns must lie within 25% of the result, which
rejects a factor of 2 in either sense, and it must be the time of the row of zeros. A missing
run, corner or figure fails the command. The check runs outside `make second`, because signoff
does not run the VCG access bench, so a CI run has no figures for it. On run vcg-access-6 it
took 17.4 fF and 10.97 uA on RBL at the supply, with RGND held at 2.307 mV, and gave 1.62 ns
from RWL at half the supply against the bench's 1.843 ns, which lies 13.8% above it.

The precharge bench of the array (`vcg_precharge`) holds every RBL of the extracted
sram8t_vcg_array_16x16 at 0 V through a switch until PRE_N starts to fall, with every cell
storing 1, and times each column from PRE_N at half the supply until its RBL is within 10 mV of
the supply, as release 1 times the column. A cell storing 1 leaves the node between RDA and RDG
near 0 V, so RDA drains the rising RBL through the whole precharge, which a cell storing 0 does
not. The row vcg_precharge_time holds the slowest column to the least PRE_N low time of the
designs file. Run vcg-precharge-1 (`python -m frieze_tile.studies.vcg_precharge`, with the
shunt of 1e15 ohm on both kits) gave these times at the five corners of the read rows, and
each configuration judges the slowest of them.

| corner | sky130A (ns, limit 4) | ihp-sg13g2 (ns, limit 2) |
|---|---|---|
| tt_27 | 2.064 | 1.025 |
| ss_m40 | 3.432 | 1.719 (judged) |
| ff_125 | 1.571 | 0.729 |
| sf_m40 | 3.593 (judged) | 0.798 |
| fs_m40 | 1.819 | 1.252 |

The slowest column was column 8 at every corner. After signoff, `make second` compares its time
on ihp-sg13g2 with the integral of C dV / I on the same RBL, every other RBL following it and
PRE_N held low, within 15%.

### Foot sizing

`python -m frieze_tile.studies.foot --kit KIT --run NAME` sizes the foot on the read of a whole
row of zeros at every corner of the VCG specification, for rows of 16 and of 32 columns, and
writes `doc/foot_sizing.md`. The row is built from netlists that `signoff extract` made of
sram8t_vcg_cell and sram8t_foot drawn with each candidate size. Neighbouring cells are joined
by the resistance of the RGND track between them, from its drawn width, the column positions of
the array plan and the sheet resistance of the kit's Magic extraction (0.43 ohm per cell pitch
on sky130A, 2.93 ohm on ihp-sg13g2). Every deck's figures are kept in
`build/studies/foot/NAME/KIT/results.csv` as it ends, so that the same command resumes a run
that was cut short. The worst cell of the row must read within 1/0.9 of the read time of a lone
VCG cell on an ideal foot, and FP must return RGND to within 5 mV of VDD within the least PRE_N
low time after RWL falls, both at every corner. The study tries one foot of the standard nfet
at the row's end, the same with FN of the low-threshold nfet (sky130A only, since ihp-sg13g2 has
none among its low-voltage devices), and a foot at every tap strip of the row.

Run foot-sizing-2 found these sizes, with fingers of the widest width that each band holds
(2.6 um on sky130A, 0.9 um for FN and 0.88 um for FP on ihp-sg13g2). A size is the least that
meets the read criterion at every corner, and a miss gives the least read ratio of the largest
foot of no more than four cells' width. The hand calculation of the RGND rise (the foot's
on-resistance times the row's current, plus the wire's share) agrees with the simulation within
1% to 4% at every corner on both kits.

| kit | row | one standard foot at the end | one low-threshold foot at the end | a foot at every tap strip | FP |
|---|---|---|---|---|---|
| sky130A | 16 | misses, 0.873 with FN 50 at fs, -40 C | FN 40 | 5 feet of FN 14 | standard pfet misses 4 ns at sf, -40 C with 40 fingers; 3 fingers of the low-threshold pfet (L = 0.35 um) meet it |
| sky130A | 32 | misses, 0.775 with FN 50 at fs, -40 C | misses, 0.843 with FN 50 at ss, 125 C | 8 feet of FN 16 | standard pfet misses 4 ns, 7.00 ns at ss, -40 C with 16 fingers on every foot; the low-threshold pfet was tried on the row of 16 only |
| ihp-sg13g2 | 16 | FN 42 | | 5 feet of FN 6 | FP 3 restores in 1.40 ns at ss, -40 C |
| ihp-sg13g2 | 32 | misses, 0.812 with FN 50 at tt, -40 C | | 8 feet of FN 8 | FP 1 on each foot restores in 0.97 ns at ss, -40 C |

The foot cell of run foot-sizing-2 could not draw these sizes. Its one tap strip tied the
foot's substrate, so a foot of more than 32 fingers on sky130A (14.82 um of the 15 um latch-up
distance) or 37 fingers on ihp-sg13g2 (LU.b of the kit's rules) put its far diffusion out of
reach, and FP's gates continued FN's at one length, so FP could not be the low-threshold pfet.
The present foot cell has a substrate tie of its own at its right side and draws FP at its own
length, so the designs files now hold the end foot of the row of 16 on both kits, with FP of 3
low-threshold fingers on sky130A. The rows of 32 of the macro need a foot at every tap strip,
which the macro's row decoder and array will place.

The fall of RGND from VDD when RWL rises couples QB down through the gate of RDG, and the pull-up
restores it slowly at the cold corners. On sky130A a lone VCG cell on an ideal foot reads in
4.61 ns at ss, -40 C and 3.45 ns at sf, -40 C, against 3.38 and 1.95 ns for the same cell with
RGND on VSS, on the 49.7 fF of a 16-row RBL. No foot recovers this, and with the low-threshold
foot of the row of 16 the worst cell reads in 4.91 ns at ss, -40 C, close to the 5 ns limit of
read_access. On ihp-sg13g2, whose RDG is of the least size, the same loss is 1% to 4%.

## Logic cells of the periphery

The row decoders, the input registers and the control of the macro are built from four logic
cells, drawn by the project's own code (`frieze_tile/primitives/logic.py`) on the floorplan of
the VCG cells. They have the VCG row's height, rails, wells, implant bands and horizontal track
pitch, so that a decoder row stands beside an array row at its pitch and rows mirror in y as the
array's do. No cell of a kit's standard-cell library is used, copied or read.

A logic cell is a row of static CMOS gates. The nfets stand at the bottom of the nfet band and
the pfets at the top of the pfet band, so that the gap between them is as high as the row
allows. Every gate runs straight from its nfet across the gap to its pfet, so the nfet and the
pfet of a cell have one gate length. Each input is contacted in the gap on its leftmost gate, a
little left of the gate's middle so that the contact clears an output strap on its right, and a
bar of the local layer (li1 on sky130A, Metal1 on ihp-sg13g2) carries it over the gap's height. An output is a local strap at the right of its gate from the nfet drain
to the pfet drain, with a local joiner below the pfets where the two drains lie in different
columns. The gates of one cell are joined by tracks of the track layer (met1, Metal2) on the
pitch of the row's named tracks, landed by local cuts on the bars and straps. The inputs and
outputs are pins on the local layer that span the gap, so that a decoder can reach them at any
of its track heights.

| port | cells | direction | function |
|---|---|---|---|
| A, B, C | sram8t_inv, sram8t_nand2, sram8t_nand3 | input | gate inputs. A lies next to VSS in a NAND's nfet stack |
| Y | sram8t_inv, sram8t_nand2, sram8t_nand3 | output | not A, not (A and B), not (A and B and C) |
| D | sram8t_dff | input | data, taken at the rising edge of CLK |
| CLK | sram8t_dff | input | clock |
| Q | sram8t_dff | output | the value of D at the last rising edge of CLK |
| VDD, VSS | every cell | supply | rails along the top and bottom edges, shared by abutment |

### The flip-flop

sram8t_dff is a static master-slave flip-flop made of two gated latches of four NAND gates each
and two inverters. An inverter of CLK gives CKB. The master latch is open while CLK is low and
takes D, and the slave latch is open while CLK is high and takes the master's two outputs. An
inverter of the slave's QSB drives Q, so that the load on Q does not act on the latch. At the
falling edge the slave closes at once and the master opens one inverter delay later, so no value
passes both latches there. At the rising edge the master closes one inverter delay after the
slave opens, so a change of D within about that time after the edge can still reach the master.
Every node is driven at all
times, and no gate needs both clock phases, so the cell has no dynamic node and no contention.
The gates stand in the order clock inverter, master, slave, output inverter. Their nets take four
track heights, which is all that the row of ihp-sg13g2 leaves between its bands at the
flip-flop's sizes.

### Sizes of the logic cells

The table `[logic]` of `designs/<kit>.toml` holds for each cell `fingers` and the tables `nfet`
(`w_um` and `l_um`) and `pfet` (`kind`, `w_um` and `l_um`). Every nfet of a cell is a finger of
the nfet's size and every pfet one of the pfet's. `kind` is `pfet` for the kit's standard pfet or
`pre` for the device of its `[mos.pre]`, and the two lengths must be equal. `fingers` counts the
fingers of the cell's driving stage. An inverter of N fingers has N gates on A, joined by a poly
bridge in the gap, and a NAND of N fingers is N NAND gates side by side, each with a stack of its
own, joined on the tracks. In the flip-flop, `fingers` is that of the output inverter. A missing
or garbled value stops the build with one line that names its key, and so does a finger that
does not fit its band, with the width that the band holds. `logic_cell(lib, fp, sizes, cell,
fingers=N)` draws a cell of another finger count, named sram8t_<cell>_xN, whose schematic the
netlist writes under the same name, so that a decoder can ask for larger drivers. The build draws
only the sizes of the designs file.

| kit | cell | nfet (w/l) | pfet (w/l) | fingers | width x height |
|---|---|---|---|---|---|
| sky130A | sram8t_inv | 0.84/0.35 um | 1.26/0.35 um, low threshold | 1 | 1.66 x 6.335 um |
| sky130A | sram8t_nand2 | 0.84/0.35 um | 1.00/0.35 um, low threshold | 1 | 2.29 x 6.335 um |
| sky130A | sram8t_nand3 | 1.26/0.35 um | 1.00/0.35 um, low threshold | 1 | 2.92 x 6.335 um |
| sky130A | sram8t_dff | 0.65/0.35 um | 0.84/0.35 um, low threshold | 1 | 18.22 x 6.335 um |
| ihp-sg13g2 | sram8t_inv | 0.50/0.13 um | 0.80/0.13 um | 1 | 1.43 x 3.67 um |
| ihp-sg13g2 | sram8t_nand2 | 0.50/0.13 um | 0.60/0.13 um | 1 | 1.94 x 3.67 um |
| ihp-sg13g2 | sram8t_nand3 | 0.60/0.13 um | 0.60/0.13 um | 1 | 2.45 x 3.67 um |
| ihp-sg13g2 | sram8t_dff | 0.30/0.13 um | 0.50/0.13 um | 1 | 14.69 x 3.67 um |

On sky130A every pfet of the logic cells is the low-threshold pfet sky130_fd_pr__pfet_01v8_lvt
(`kind = "pre"`, least length 0.35 um), because every pull-up of the periphery sets a time and
the standard pfet is too weak at sf, -40 C (architecture, "The macro"). One lvtn box covers the
pfets of a cell and keeps the implant's distances from the cell's sides, as in the precharge
cell. The nfets take the same length of 0.35 um, so that the gates run straight. On ihp-sg13g2
the logic cells use the kit's standard devices.

The larger drivers sram8t_inv_x4 and _x7, sram8t_nand2_x2 and sram8t_dff_x3 of both kits and
sram8t_nand3_x3 of sky130A passed signoff's DRC and LVS once, in a configuration of their own
outside `signoff/` (run logic-variants-1). They are not in the macro configurations. A NAND3 of
more than one finger does not fit on ihp-sg13g2 at the widths of its designs file, because its
four nets need four track heights and its bands leave two, and the build says so.

### Signoff of the logic cells

The configurations `signoff/sram8t_macro_sky130.toml` and `signoff/sram8t_macro_sg13g2.toml`
include the locked macro limits unchanged. They list the four logic cells as row cells, checked
between VCG tap strips, and the block sram8t_logic_rows, in DRC, LVS, extraction and LEF, and
`make signoff` runs them after the VCG configurations. The LEF abstracts of the four cells are
written on `sram8t_vcg_site`, committed in `views/<kit>/` and compared by `[[rebuilt]]` entries.
The locked rows of the macro have no bench yet and stand in `signoff/pending`.

sram8t_logic_rows holds three rows of the logic cells between VCG tap strips, each mirrored in y
on the one below, so that tap strips stand over tap strips and neighbouring rows share their
rails. A strap of the vertical layer over every tap strip joins the rails of each supply. In each
row every cell stands beside itself and beside each other cell in both orders, so the block's
DRC checks the cells' abutment, which the configuration's kind does not check by itself, and
`tests/test_logic.py` checks the pins and outlines of every pair. The pair of two flip-flops is
left out on sky130A, where a flip-flop is wider than the latch-up distance of 15 um, so that two
side by side would leave diffusion beyond it. The macro places a tap strip between them there.
`make ties` and `make ihp-rules` read the block too.

The flip-flop bench (`python -m frieze_tile.benches dff --kit KIT --cell sram8t_dff`) runs the
extracted cell with 5 fF on Q and the design's edge time on CLK and D. CLK has a period of 20 ns,
and four rising edges take 0, 1, 0 and 1. D takes each value 5 ns before its rising edge, turns
to the other value 3 ns after it, and moves again 1 ns before and 1 ns after the falling edge. A
capture passes when Q lies within 10% of the supply from the value's rail at the falling edge,
and a hold passes when Q, from the first time it is there after the rising edge, stays there
until the next rising edge. The bench prints the failed captures and holds as errors, the number
judged as checks, and the clock-to-Q times from CLK at half the supply to Q at half the supply,
rising and falling, each the slower of its edges. The configurations hold errors to 0 and checks
to 8 at tt_27 and ss_m40 and print the slower clock-to-Q time. Run dff-corners-1 ran the bench
at all fifteen corners of both kits (`signoff run --only pex,spec` on commit 07a2424). Every
capture and hold passed, and the clock-to-Q time was longest at ss_m40 on both kits, with fs_m40
next on sky130A (3.912 ns) and ss_27 on ihp-sg13g2 (1.774 ns). Run logic-so-1 gave the same
figures at its two corners.

| kit | corner | clock to Q rising | clock to Q falling |
|---|---|---|---|
| sky130A | tt_27 | 2.749 ns | 1.880 ns |
| sky130A | ss_m40 | 4.588 ns | 2.998 ns |
| ihp-sg13g2 | tt_27 | 1.118 ns | 0.761 ns |
| ihp-sg13g2 | ss_m40 | 2.119 ns | 1.403 ns |

After signoff, `tests/after_signoff/test_dff_second.py` measures the bench's stimulus on the same
extracted netlist at tt_27 with ngspice's own meas statements, and both clock-to-Q times must
agree within 2%. On the netlists of run logic-so-1 they agreed in all six digits that the bench
prints.

## Row decoders

sram8t_rowdec_16 and sram8t_rowdec_32 each hold the write decoder and the read decoder of one
array, side by side, in one VCG row for each array row. Their rows have the VCG row's height and
are mirrored in y where the row number is even, as the live rows of the VCG array are, so that
each row of the decoder stands beside its row of the array. The write decoder drives WWL and the
read decoder RWL, each from a driver of three inverters whose output lands on the row's WWL or
RWL track. That track runs to the block's right side, where the array abuts. RWL drives the gate
of RDA in every cell of the row and the foot driver at the row's end, so a rising RWL also pulls
the row's RGND low.

Each side takes its address through two predecoders, the low bits first. sram8t_rowdec_16 uses
two sram8t_predecode_2x4, and sram8t_rowdec_32 one sram8t_predecode_2x4 (bits 0 and 1) and one
sram8t_predecode_3x8 (bits 2 to 4). A line of a predecoder is a NAND3 of one literal of each bit,
followed by an inverter. In sram8t_predecode_2x4 the third input of every NAND3 is the enable EN,
so none of its lines rises while EN is low. The select NAND2 of a row takes one line of each
predecoder, and the line of the first predecoder is on input B, whose nfet lies next to the
output. Every wordline is therefore gated by the enable of its side (WEN or REN), and no wordline
rises while the address settles as long as the enable is low. In sram8t_rowdec_16 both
predecoders take the enable.

The predecoders' cores stand over each other in the block's first column, the write decoder's
from the bottom and then the read decoder's. The predecoded lines of each side run the whole
height of the block on the vertical layer (met2, Metal3), followed by the select NAND2 and the
three driver stages of that side. Tap strips stand at both sides of the block and between its
columns, as few as keep every diffusion within the latch-up distance of a tap, and each carries a
VDD and a VSS strap of the vertical layer that joins the rails of every row. The gates are the
logic cells of the periphery, drawn by the same generator with the sizes of `[rowdec]`.

| port | width (16 rows, 32 rows) | direction | function |
|---|---|---|---|
| WA, RA | 4, 5 | input | write and read row address |
| WEN, REN | 1 | input | write and read enable, active high |
| WWL, RWL | 16, 32 | output | write and read wordlines |
| VDD, VSS | 1 | supply | straps over the middle tap strip |

The address and enable pins are the vertical lines over the rows of their predecoder, and each
wordline pin lies on its row's track at the block's right side. The predecoders are built as
blocks of their own too, with the ports A, EN (sram8t_predecode_2x4 only), P and the supplies.

| block | sky130A | ihp-sg13g2 |
|---|---|---|
| sram8t_predecode_2x4 | 11.97 x 25.36 um | 11.78 x 14.68 um |
| sram8t_predecode_3x8 | 14.09 x 50.7 um | 13.71 x 29.36 um |
| sram8t_rowdec_16 | 61.87 x 101.38 um | 51.82 x 58.72 um |
| sram8t_rowdec_32 | 67.67 x 202.74 um | 57.75 x 117.44 um |

On sky130A the VDD and VSS straps reach 10 nm past the block's lower and upper rows, so the LEF
outline is 20 nm higher than the rows.

### Sizes of the decoders

The table `[rowdec]` of `designs/<kit>.toml` holds one entry for each gate role, in the form of
the `[logic]` entries: `address` (the address inverters of the predecoders), `predecode` (their
NAND3), `line` (the inverter that drives each predecoded line), `select` (the row's NAND2) and
`driver` (the three inverters of the wordline driver, whose `fingers` is a list of three counts).
A NAND is drawn as one stage, so its `fingers` must be 1. A finger wider than its band, or a size
whose nets find no track heights in the row, stops the build with one line.

On sky130A every pfet of the decoders is the low-threshold pfet sky130_fd_pr__pfet_01v8_lvt
(`kind = "pre"`, least length 0.35 um): the address inverters, the NAND3 and line inverters of
the predecoders, the select NAND2 and the three driver stages. Every pull-up on the path of a
wordline's rise is one of them, because the standard pfet carries about 0.7 uA per um at sf,
-40 C and 0.9 V (architecture, "The macro"). The nfets are the standard nfet at the same length.
On ihp-sg13g2 the decoders use the kit's standard devices. The bitcell keeps the kit's standard
devices on both kits.

### Decoder sizing

Each wordline driver is sized for a row of 32 VCG cells. RWL carries the gate of RDA in every
cell and the gates of FN and FP of the row's sram8t_foot, and WWL the gates of both access nfets
of every cell. The load below is the charge that a ramp of one wordline delivers into 32
extracted sram8t_vcg_cell and one extracted sram8t_foot, with the other wordline held still,
divided by VDD (run rowdec-size-load-1). It includes the wire inside the cells and the foot, but
not the RWL track over the row's tap strips nor the dummy that carries RWL to the foot. The hand calculation beside it is the gate area
times the oxide capacitance of the kit's models (an oxide of 4.148 nm for the nfets and 4.23 nm
for the pfet on sky130A, 2.24 nm on ihp-sg13g2), plus the extracted wire capacitance of the same
cells.

| kit | wordline | simulated at tt_27 | hand calculation | of which wire |
|---|---|---|---|---|
| sky130A | RWL | 318.6 fF | 370.3 fF | 63.9 fF |
| sky130A | WWL | 255.7 fF | 251.6 fF | 67.8 fF |
| ihp-sg13g2 | RWL | 195.4 fF | 212.4 fF | 121.8 fF |
| ihp-sg13g2 | WWL | 221.7 fF | 214.6 fF | 112.0 fF |

On ihp-sg13g2 the same run gave 193.0 fF for RWL at ss_m40 and 198.0 fF at ff_125. The hand
calculation leaves out the overlap capacitance and takes the full oxide capacitance in
inversion, and the two agree within 17%. A foot at every tap strip of the row, which run
foot-sizing-2 recommends for the rows of 32 (see Foot sizing), would add about 286 fF of FN gate
to RWL on sky130A and 40 fF on ihp-sg13g2 by the same hand calculation, and the driver is not
sized for it.

The gates of the decoders have these sizes (nfet and pfet as w/l of one finger). The RWL and WWL
drivers of a row are the same.

| kit | gate | nfet | pfet | fingers |
|---|---|---|---|---|
| sky130A | address | 0.84/0.35 um | 1.26/0.35 um | 1 |
| sky130A | predecode | 2.60/0.35 um | 1.20/0.35 um | 1 |
| sky130A | line | 1.60/0.35 um | 2.40/0.35 um | 4 |
| sky130A | select | 1.60/0.35 um | 1.40/0.35 um | 1 |
| sky130A | driver | 1.60/0.35 um | 2.40/0.35 um | 2, 6 and 16 |
| ihp-sg13g2 | address | 0.50/0.13 um | 0.80/0.13 um | 1 |
| ihp-sg13g2 | predecode | 0.70/0.13 um | 0.60/0.13 um | 1 |
| ihp-sg13g2 | line | 0.60/0.13 um | 0.80/0.13 um | 4 |
| ihp-sg13g2 | select | 0.70/0.13 um | 0.80/0.13 um | 1 |
| ihp-sg13g2 | driver | 0.60/0.13 um | 0.80/0.13 um | 2, 5 and 14 |

The decoder's share of the macro's time comes from a budget of the read access of 12 ns
(macro_read_access) and of the cycle of 20 ns (macro_cycle). Both are split into stages that
follow each other, and each stage is timed between the points where its signals cross VDD/2
unless the table says otherwise. The read decoder's stage starts at REN, because the control
raises REN only after the address has passed the predecoders, so the address path belongs to the
first stage.

| read access stage | from | to | budget |
|---|---|---|---|
| input registers and address | CLK rising | REN rising, with every predecoded line of the address settled | 3.0 ns |
| read decoder | REN rising | the far end of the selected RWL, and the row's RGND below 10% of VDD | 3.0 ns |
| read bitline | RWL rising | RBL 50 mV below its precharge | 4.5 ns |
| sense and output | RBL 50 mV low | the last DOUT bit | 1.5 ns |

| read cycle stage | from | to | budget |
|---|---|---|---|
| read access | CLK rising | the last DOUT bit | 12.0 ns |
| control | the last DOUT bit | REN falling and SAE low | 1.5 ns |
| read decoder, falling | REN falling | every RWL below 10% of VDD | 2.5 ns |
| restore | RWL low | RBL and RGND within 10 mV of VDD | 4.0 ns |

A write cycle takes the first two stages of a read with WEN and WWL, then the write pulse
(write_pulse_ns, 2 ns) and the falling decoder's 2.5 ns, 10.5 ns in all, so the read cycle sets
macro_cycle. The decoder's own limits are therefore 3.0 ns from the enable to the far end of the
selected wordline, with RGND low within the same time, and 2.5 ns for the wordline to fall.

The budget does not close on sky130A with the figures measured so far. The flip-flop's clock-to-Q
time alone is 4.588 ns at ss_m40 (run dff-corners-1), above the first stage, and the 16-row VCG
array read in up to 6.200 ns with the drawn foot (run vcg-access-5), above the read bitline's
stage. On ihp-sg13g2 the same figures are 2.119 ns and 3.289 ns (run vcg-access-6).

The sizes were found with decks outside the repository that run one thread of ngspice each. A
deck holds the schematics of both read predecoders, the select NAND2 of all 32 rows, so that
each predecoded line carries its fanout, and the driver of row 31. Each net of that path carries
its wire capacitance from `signoff extract` of sram8t_rowdec_32, every coupling taken to ground,
and the driver's output drives the row of 32 extracted cells with the foot at its far end. The
cells are joined by the resistance of the RWL track over one column of the array plan (3.47 ohm
on sky130A and 3.25 ohm on ihp-sg13g2, from the sheet resistance of the kit's Magic extraction).
Every cell stores 0 with RBL held at VDD, so the whole row's read current flows through RGND into
the foot. The address selects row 31 throughout, and REN rises and falls with the design's edge
time of 0.2 ns. Run rowdec-size-4 gave these figures with the present sizes.

| kit | corner | REN to the far end of RWL | REN to RGND below 10% of VDD | REN falling to RWL below 10% of VDD |
|---|---|---|---|---|
| sky130A | tt_27 | 3.964 ns | 4.221 ns | 4.268 ns |
| sky130A | ss_m40 | 5.560 ns | 6.003 ns | 6.234 ns |
| sky130A | ff_125 | 3.314 ns | 3.494 ns | 3.526 ns |
| sky130A | sf_m40 | 4.499 ns | 4.831 ns | 5.663 ns |
| sky130A | fs_m40 | 5.046 ns | 5.422 ns | 4.942 ns |
| ihp-sg13g2 | tt_27 | 1.736 ns | 1.930 ns | 1.617 ns |
| ihp-sg13g2 | ss_m40 | 3.038 ns | 3.398 ns | 2.780 ns |
| ihp-sg13g2 | ff_125 | 1.067 ns | 1.170 ns | 1.009 ns |
| ihp-sg13g2 | sf_m40 | 2.048 ns | 2.270 ns | 1.876 ns |
| ihp-sg13g2 | fs_m40 | 2.002 ns | 2.237 ns | 1.853 ns |

The run covered all fifteen corners on ihp-sg13g2, where ss_m40 is the slowest in all three
figures, and the five corners of the table on sky130A, where ss_m40 is the slowest of them.

Run rowdec-size-5 ran the same stimulus on the whole extracted sram8t_rowdec_32 with the row on
RWL[31] at tt_27 on ihp-sg13g2, as a second simulation. It gave 1.571 ns to the far end, 1.761
ns to RGND below 10% of VDD and 1.458 ns for the fall, against 1.736, 1.930 and 1.617 ns from the
deck of rowdec-size-4, which counts every coupling of the path to ground. RWL[30], the only other
wordline that the run recorded, stayed below 0.1 mV.

The first sizes of the decoders (run rowdec-size-1) took 5.268 ns to the far end of RWL at tt_27
and 7.563 ns at ss_m40 on sky130A, and 3.306 ns at ss_m40 on ihp-sg13g2. The NAND3 and NAND2
stacks of the standard nfet were the slowest stages, so their nfets were widened as far as the
band holds or the rows still route, in steps of 0.1 um (2.6 and 1.6 um on sky130A, 0.7 and
0.7 um on ihp-sg13g2). A NAND3 nfet of 0.8 um on ihp-sg13g2, or a select nfet of 1.7 um on
sky130A and 0.8 um on ihp-sg13g2, does not route. The line inverter of ihp-sg13g2 went from 3 to
4 fingers (runs rowdec-size-2a to rowdec-size-2c, at ss_m40) and the first two driver stages of
sky130A from 3 and 7 fingers to 2 and 6 (runs rowdec-size-3a to rowdec-size-3c, at tt_27). Six
line fingers were slower on sky130A (run rowdec-size-3b). On ihp-sg13g2 a first driver stage of
one finger was slower, and driver stages of 2, 6 and 18 fingers gained less than 2% (runs
rowdec-size-2d and rowdec-size-2e). These runs took the wire capacitances from the extraction of
the first sizes, and run rowdec-size-4 from that of the present ones.

On ihp-sg13g2 the decoder meets its rise of 3.0 ns at every corner but ss_m40, where RWL takes
3.038 ns and RGND 3.398 ns, and its fall of 2.5 ns at every corner but ss_m40 (2.780 ns). On
sky130A it meets neither at any corner that was run. The NAND stacks are the slow stages there.
Their nfets are the standard nfet at 0.35 um, the least length of the low-threshold pfet, which
every device of a logic cell shares so that its gates run straight, and their widths are bounded
by the band and by the row's tracks. The fall, whose path runs through the NAND pfets, did not
gain from the widened nfets. Faster stacks need a change of the gates themselves, such as the
low-threshold nfet in the stacks or the enable on a gate nearer the wordline, and neither was
tried. The gap stands in `signoff/pending` as frieze:sizing:sram8t_rowdec.

### Signoff of the decoders

The macro configurations list both predecoders and both row decoders as blocks with their wells
tied inside, in DRC, LVS, extraction and LEF. Their LEF abstracts are committed in `views/<kit>/`
and compared by `[[rebuilt]]` entries. `make taps` judges them with `--periphery`, for the
latch-up distance alone, because they have no dummies, and `make ihp-rules` reads them on
ihp-sg13g2. The fault decoder_short (`tests/faults/decoder_short.patch`) joins the predecoded
lines WP0 and WP1 of the write side in row 0 of sram8t_rowdec_32, and lvs of sram8t_rowdec_32
must fail on both kits. `tests/test_decoder.py` evaluates both decoders' schematics at switch
level for every address with each enable low and high, checks every wordline pin against its
row's track and the wordlines of sram8t_rowdec_16 against those of sram8t_vcg_array_16x16, and
builds a fresh copy with decoder_short applied to check that exactly two predecoded lines are
joined.

### Decoder bench

The decoder bench (`python -m frieze_tile.benches rowdec --kit KIT --cell sram8t_rowdec_32`) runs
the extracted decoder with each wordline on the row that it drives in the macro. The row is made
of the extracted sram8t_vcg_cell, sram8t_vcg_dummy_through and sram8t_foot, which the bench
builds from the designs file and extracts with the kit's VCG configuration in its own run folder.
Thirty-two cells stand at the column positions of the array plan for 32 columns, with the dummy
and the tap strips between them, and the wires between them are resistors of the drawn track
widths and Magic's sheet resistance. The wire over the tap strips and the first dummy, 6% of the
row's length on sky130A and 7% on ihp-sg13g2, is counted by its resistance only, since those
cells carry no wordline of their own. WWL[r] and RWL[r] drive the same row, as they do in the
macro. WWL ends at the last live cell, and RWL passes over the dummy to the foot. Every cell
stores 0, with WBL at VSS, WBLB at VDD and RBL held at VDD, so that a write keeps the data and a
read draws the current of the whole row through RGND.

Each cycle moves the address of both sides while WEN and REN are low, raises both enables after
a settling window, and lowers them again. The write side selects every row once and the read
side every row once, never the row that is written in the same cycle. The 32 cycles run in four
decks of eight rows. Only those eight rows carry their load in a deck, and the other wordlines
are left without load, which can only make a glitch on them larger.

| figure | meaning |
|---|---|
| time_ns | WEN or REN at half the supply to the far end of the selected wordline at half the supply, slowest of every address of both sides |
| unselected_share | highest level of any unselected wordline, at its pin or far end, over the whole run, as a share of the supply. A selected wordline counts as unselected until its enable crosses half the supply |
| rgnd_ns | REN at half the supply until RGND, at the cell farthest from the foot, is within 10% of the supply of VSS for good, up to the fall of REN |
| rises, rgnd_falls | wordline rises and RGND falls that were timed |
| errors | wordlines that did not rise within the enable's window or did not fall by the end of their cycle, and RGND falls that did not come |

A failed rise or fall is printed with its reason and leaves every time out, so that the rows fail
as not measured. The rows rowdec_time and rowdec_rgnd hold both times to 3 ns, rowdec_unselected
holds the share to 0.1, and rowdec_rises asks for all 64 rises. They are judged at tt_27 on both
kits and at ss_m40, the slowest corner, on ihp-sg13g2.

The limit of 3 ns is the decoder's share of macro_read_access (12 ns). A read crosses four
stages in series from the clock edge: the address register, the row decoder, the bitline and the
sense stage with its output latch. The bitline is given half of the access time (6 ns), the
decoder a quarter (3 ns), and the register and the sense stage the remaining 3 ns between them.
RGND must be low within the same 3 ns, because the bitline's time counts from a wordline whose
row can already sink its current. Within macro_cycle (20 ns) the read wordline rises and falls
once, so the decoder's two edges take 6 ns of the cycle and leave 14 ns for the read, the
sense and the restore of RBL and RGND.

The address settles for 5 ns on sky130A and 2 ns on ihp-sg13g2 before the enables rise, and the
enables stay high for 20 and 8 ns and low for 10 and 4 ns, which is more than the slowest corner
needs. The slowest corner was found by run decbench-corners-1, which ran one deck of the bench
outside signoff at each corner named below, on the decoder that `signoff extract` made with the
macro configuration and the corner models that `frieze_tile.sim.model_header` names. That deck
selects rows 0 and 31 of both sides. On ihp-sg13g2 all fifteen corners were run, and ss_m40 was
slowest (3.245 ns, against 2.871 ns at ss_27 and 1.869 ns at tt_27). On sky130A only tt_27
(5.925 ns), sf_m40 (6.288 ns), ss_m40 (8.661 ns), fs_m40 (7.965 ns) and ss_27 (7.341 ns) were
run, because one corner took 2.3 to 7.5 minutes on cores shared with other work. On ihp-sg13g2
every process corner was slower cold than hot, which is why the hot sky130A corners were left
out.

Run decbench-2 (`signoff run --only pex,spec` on both macro configurations) gave these figures
with the bench's first step control, ngspice's default trtol of 7 with steps of up to 0.5 ns.

| kit | corner | time_ns | unselected_share | rgnd_ns | rises |
|---|---|---|---|---|---|
| sky130A | tt_27 | 5.927 (read, row 22) | 0.0134 | 6.534 (row 22) | 64 |
| sky130A | ss_m40 | not measured | | | |
| ihp-sg13g2 | tt_27 | 1.874 (read, row 22) | 0.0297 | 2.356 (row 15) | 64 |
| ihp-sg13g2 | ss_m40 | 3.338 (read, row 9) | 0.0351 | 3.909 (row 7) | 64 |

The second method then showed that this step control made the times long and the unselected
level low. On one cycle of ihp-sg13g2 at tt_27 (WWL[13] and RWL[22]), steps of up to 0.5 ns
gave 1.837 and 1.874 ns, 2.355 ns for RGND and 0.029 for the unselected share, against 1.688,
1.724, 1.927 ns and 0.044 with steps of up to 10 ps. The decks now run with a trtol of 1, which
gave 1.711, 1.764, 1.965 ns and 0.045 on the same cycle at 1.7 times the time points. On one
cycle of sky130A at tt_27 (WWL[2] and RWL[22]) a trtol of 1 gave 5.734, 5.830 and 6.095 ns and
0.0161, against 5.720, 5.814, 6.077 ns and 0.0171 with steps of up to 10 ps, while the bench of
decbench-2 had printed 5.795, 5.927 and 6.534 ns for the same rows. The figures above are
therefore upper bounds on the times and may miss a third of a glitch.

Run decbench-3 ran the ihp-sg13g2 configuration again in the same way with a trtol of 1. The
second method (`tests/after_signoff/test_rowdec_second.py`) passed on its netlists. No sky130A
run was made with a trtol of 1.

| kit | corner | time_ns | unselected_share | rgnd_ns | rises |
|---|---|---|---|---|---|
| ihp-sg13g2 | tt_27 | 1.767 (read, row 29) | 0.0476 | 1.970 (row 29) | 64 |
| ihp-sg13g2 | ss_m40 | 3.158 (read, row 31) | 0.0407 | 3.528 (row 31) | 64 |
On sky130A the operating point of the first deck at ss_m40 fell back to gmin stepping and was
stopped after 11 minutes of CPU, so ss_m40 is not judged there, and its rows hold tt_27 only
(signoff/pending). rowdec_time and rowdec_rgnd miss 3 ns on sky130A at tt_27 and on ihp-sg13g2
at ss_m40, and both stand in signoff/pending, while rowdec_unselected and rowdec_rises are met.
The decoder's sizes are those of the
[rowdec] table of commit f9223d0, which is not the end of its sizing.

The bench and its four rows stand in `signoff/sram8t_rowdec_sky130.toml` and
`signoff/sram8t_rowdec_sg13g2.toml`, which `make rowdec` runs with the second simulation after
them, and not in the macro configurations. One corner of the bench takes 17 to 30 minutes of one
core, so the three judged corners would take CI past its hour on eight cores and its 110 minutes
on two (doc/ci_budget.md), and CI does not run them. The runs above were made while the rows
stood in the macro configurations.

After signoff, `tests/after_signoff/test_rowdec_second.py` runs one cycle at tt_27 on the
netlists of the signoff run, writing the slowest write row and reading the slowest read row that
the bench printed, with steps of up to 0.05 ns. ngspice's meas statements and the bench's own
measurement of that run must agree within 1% on each time and within 0.002 on the unselected
share, and the bench's printed times must lie within 5% of the meas statements' times.

## Timing rules

The array is used under five timing rules, which sizing chooses per kit and writes into the
`[timing]` section of `designs/<kit>.toml`. The benches, the models and the documents read them
from there. `doc/sizing.md` gives their values and the corners that set them.

| rule | meaning |
|---|---|
| edge_ns | every input ramps linearly from rail to rail in this time |
| write_pulse_ns | WWL pulse width |
| write_to_read_ns | least time from WWL falling to RWL rising on the same row |
| precharge_min_ns | least PRE_N low time |
| read_end_max_ns | longest time from PRE_N release to the end of a read |

Times between two events are taken where the signals cross half the supply. A read ends when
RBL is sampled, at the latest the read access limit of the specification after RWL rises, so
RWL may rise up to read_end_max_ns less that limit after PRE_N is released. The read access
limit, and the Liberty's read_sample_ns that carries it, hold with no load on RBL beyond the
column's own. RBL has no keeper,
and a later read can lose a stored 1 to the leakage of the other cells on RBL.

## Sizing

`designs/<kit>.toml` is written by `python -m frieze_tile.sizing --kit <kit> --jobs N`. DC
figures come from the schematic at all fifteen corners of the specification. Every figure in
time comes from a netlist that `signoff extract` made of a tile or column built with the
candidate sizes in a folder of its own, so that the wiring and every drain on a node are
counted. The tool sizes the precharge pfet for the least PRE_N low time and the read stack by
the integral of C dV / I on RBL, then chooses among the core candidates that keep half their
limit in margin on hold SNM and write margin the one of least bitcell area whose write settles
within the write-to-read time and which holds both values at 90% of the DRV limit, and sizes
the precharge and read stack again for it.

Mismatch is part of the choice. The read and the write settle are also simulated at the corner
where each is slowest, with the kit's mismatch models at the fixed seeds 1 to 40 of the
crossings study. The mean plus four standard deviations of the read's C dV / I must stay within
4.5 ns, since a 32x32 macro holds 1024 read stacks, and the mean plus three standard deviations
of the settle within the write-to-read time; the slowest seed must hold as well. The read stack is searched at
several lengths, because the sky130A nfet of the least length carries about three times the
threshold mismatch of one of 0.30 um, and the length whose passing width gives RDG the least
gate area wins, since that gate loads QB and slows the write settle.
`doc/sizing.md` gives the chosen sizes, the rules and every figure at every corner, naming its
runs.

The section `[pre]` of the same file sizes the precharge pfet by the width of one finger (`w_um`),
its length (`l_um`) and the number of fingers (`fingers`). The device is the one that the kit's
`[mos.pre]` names, with its own least width and length. On sky130A that is the low-threshold
pfet sky130_fd_pr__pfet_01v8_lvt, drawn under the kit's lvtn implant, because the standard pfet
cannot restore RBL within 5 ns at the cold corner with the slow pfet at any width. On
ihp-sg13g2 it is sg13_lv_pmos, as for the pull-ups. The fingers stand in the pfet band of the
row and grow upwards where `w_um` is wider than the pull-up.

## Cell benches

The benches run in signoff on the extracted sram8t_tile or sram8t_col16 at every corner of their
rows. Each is a Jinja2 deck template in `frieze_tile/benches/`, run in batch ngspice through
spicelib with one thread, and prints its figures as `name = value`.

| bench | cell | method | figures |
|---|---|---|---|
| hold | tile | Q and then QB forced through a resistor while the other node is read; SNM is the side of the largest square in the smaller lobe of the butterfly. Leakage is VDD times the current from VDD, WBL, WBLB and RBL held at VDD, for the worse stored value | snm_mv, leakage_nw |
| write | tile | WWL ramps slowly to twice VDD with the bitlines set to flip the cell, writing 0 and then 1; the margin is VDD less WWL where Q and QB cross, worse of the two | margin_mv |
| read | tile | read stack current with RWL and RBL at VDD and QB high, over 15 times the worse off current with RWL low | current_ratio |
| drv | tile | bisection on the supply, to 5 mV, for the lowest supply at which both lobes of the butterfly stay open | drv_v |
| settle | tile | 1 and then 0 written through the ports with the design's write pulse and edge; the time from WWL falling until Q and QB are both within 10% of their rails, worse of the two writes | time_ns |
| precharge | column | every row written with Q = 0 through the ports, RBL held at 0 V through its port, then PRE_N falls; the time until RBL is within 10 mV of VDD | time_ns |
| access | column | every row written to the neighbours' value, then row 0 (the row farthest from the precharge) to its own, through the ports; RBL held at 0 V through its port, precharged for the least PRE_N low time and released; RWL of row 0 rises the longest wait after the release, which is exactly the write-to-read time after the write of row 0; a 0 is read with the neighbours storing 1 and storing 0, a 1 with the neighbours storing 0. A read of a 0 that falls below 50 mV before RWL rises or not within 20 ns, or a read of a 1 that falls below 50 mV or ends below VDD/2, prints its reason and no time | time_ns, rbl_before_rwl_mv, swing_mv |
| pattern | 16x16 array | every row but 0 and 15 written with 0, the value that leaks most into RBL; then for each of checkerboard, inverse checkerboard, all 0 and all 1, a write of row 0 and of row 15 and a read of both, and last a read of row 1. Every write drives complementary bitlines in all sixteen columns. Every read precharges for the least PRE_N low time, raises RWL 1 ns after the release and no sooner than the write-to-read time after the row's last write, and samples RBL of every column at RWL at VDD/2 plus the read_access limit. Below 50 mV is a 0, above VDD/2 a 1, and a level between is an error; a sample outside the trace is not read | errors, bits_read, and the errors of each read |

The precharge and access benches, and so the rows read_access, read_access_mismatch and
precharge_time, run on sram8t_col16, whose RBL has a dummy column beside it, with no load on RBL
beyond the column's own. The array's columns beside a tap strip carry the VDD strap beside RBL
and read and precharge more slowly. Their delays are given by the Liberty, which is
characterised on sram8t_slice_16 (section Liberty views).

The access bench prints the slower of the two times for a 0 as time_ns, the lowest RBL
between the release of PRE_N and RWL at half the supply in the reads with the leakiest
neighbours as rbl_before_rwl_mv, and as swing_mv the RBL of the 1 read less the higher RBL of
the two 0 reads, 5 ns after RWL at half the supply. It prints each read's time, levels and the
QB of the accessed cell when RWL rises as well, so that an unfinished write is never taken for
a weak read stack.

The pattern bench reads row 15 as soon as the write-to-read time allows after its write, which
is where an unfinished write would show. Its sequence and the expected data are described once,
in `frieze_tile.benches.pattern.sequence`, and bits_read counts the samples actually taken from
the waveforms, so a run that ends early reads fewer bits and fails the pattern_bits row.

The settle and precharge benches hold the design to its own rows write_settle and
precharge_time, written in both signoff configurations beside the locked include, whose limits
are the write-to-read time and the least PRE_N low time. A test checks that the limits equal
the rules of the designs file.

Two own rows of the same configurations run the benches under mismatch, at 40 fixed seeds and
at the one corner where the figure is slowest on the kit, and every sample must hold.

| row | bench | sky130A | ihp-sg13g2 | limit |
|---|---|---|---|---|
| read_access_mismatch | access | fs_m40 | not in CI | the read_access limit |
| write_settle_mismatch | settle | sf_m40 | ss_125 | the write-to-read time |

The read under mismatch on ihp-sg13g2 is a case of the corner crossings study only: it met
the limit at every crossing, and its 40 access runs would add about half an hour of one core to
every CI run, time that is kept for the configurations of the second release
(`doc/ci_budget.md`).

After the signoff runs, `make test` compares figures with a second method on the schematic, on the
bench's own netlist or with the printed currents (`tests/after_signoff/`): hold SNM against two
series noise sources stepped until the cell flips, write margin against a DC sweep of WWL, leakage
and the read ratio against their printed currents, DRV against operating points 10 mV above and
below it, the access time against C dV / I of RBL at tt_27, the access bench with PRE_N held high
(both read rows must fail), the precharge time against C dV / I of RBL at tt_27, and the write
settle against the same writes measured by ngspice's own meas statements at tt_27 and at the
slowest corner. The slowest sample of each mismatch row is run again under the model header
that the sizing writes for its seed: the write settle must repeat within 0.5%, and the read's
C dV / I must lie within 25% of the access time of the same sample, so that the sizing report's
draws and signoff's samples are the same transistors.

## Views

Beside the GDS and the SPICE schematics, three views of the cells are generated and committed,
one folder for each kit in `views/<kit>/`.

| view | cells | written by | checked by |
|---|---|---|---|
| LEF abstract (`.lef`) | every row cell and its site, sram8t_col16 and the four arrays | `frieze_tile.views.lef`, in every build | signoff's lef check |
| behavioural Verilog (`.v`) | sram8t_array, and a wrapper for sram8t_col16 and each array | `frieze_tile.views.verilog` | `tests/test_verilog.py` under Icarus Verilog |
| xschem symbol (`.sym`) | sram8t_cell, sram8t_col16 and the four arrays | `frieze_tile.views.symbol` | `tests/test_symbol.py`, against the built SPICE and in xschem |

A row cell's LEF is CLASS CORE on `sram8t_site`. The column and the arrays are CLASS BLOCK. A
block's SIZE is the bounding box of all its layers, guard ring and implants included. Its shapes
keep the layout's coordinates, and ORIGIN moves the lower left corner of that box, which lies
below and left of (0, 0), onto the placement point. The pins are the labelled pin shapes of the
build: each wordline over the first live cell of its row, PRE_N over the first live precharge
cell, the bitlines in the first live row, VDD on the middle tap strip's strap and VSS on the
bottom rail. A LEF names its pins in the order of the SPICE subcircuit.

A row cell's LEF lists every other wire on the three routing layers as an obstruction. A block's
LEF is coarse. Each routing layer that the block uses has one obstruction over the whole SIZE,
less a clearance of the layer's spacing (`local_space`, `h_space` and `v_space` in the kit file)
around each pin of that layer. The pin net's metal inside the clearance is part of the PIN, and
any other metal there is part of the obstruction.

The wordlines, PRE_N and VSS lie on the middle routing layer (met1 on sky130A, Metal2 on
ihp-sg13g2) and are reached through windows in the obstruction above them. On every routing
layer above a pin, each rectangle of the PIN, grown by that layer's spacing, is cut out of the
obstruction. Inside the window only the block's own wires of that layer are obstructed, each by
rectangles of its own, and the rest of the window is free. A router can drop a via onto the pin
wherever the block has no metal above it, because the window reaches one spacing beyond the pin
for the via's landing. The bitlines and VDD lie on the top routing layer (met2 and Metal3) and
are reached from above. Every shape of the
three layers lies under a PIN or an OBS of its layer, and no OBS overlaps a PIN.

The Verilog model is one module, sram8t_array, with the parameters ROWS and COLS and the ports of
the SPICE subcircuit in their order (see Arrays). Each wrapper (sram8t_col16, sram8t_array_8x8
and so on) has the same ports as vectors and sets the size. The comment above the module states
every rule that the model keeps, and the timescale is 1ns/1ps. RBL is 1 from a precharge until
a read ends and gives the read's data while RWL is high. From the fall of RWL until the next
precharge it is Z, because only the precharge and the read stacks drive it, except where a
second read of a stored 0 pulls it to 0. Its times are parameters whose defaults come from the
kit's design:

| parameter | source |
|---|---|
| WRITE_PULSE_NS | `write_pulse_ns` of `[timing]` in `designs/<kit>.toml` |
| WRITE_TO_READ_NS | `write_to_read_ns` of the same section |
| PRECHARGE_MIN_NS | `precharge_min_ns` of the same section |
| RWL_WAIT_MAX_NS | `read_end_max_ns` less the upper limit of row read_access in `signoff/sram8t_<kit>.limits.toml` |

`frieze_tile.views.verilog.testbench(events, sample_times)` turns a list of timed port events into
a testbench that prints RBL at each sample time, and `simulate()` compiles and runs it with
Icarus Verilog. `edges()` and `pwl_events()` turn the piecewise-linear inputs of a SPICE bench
into port events, with a level above half the supply taken as 1. The tests drive every timed rule
10 ps inside and 10 ps past its limit, and drive the model with the port edges of the pattern
bench's sequence, which must read back every word it wrote.

After signoff, `tests/after_signoff/test_model_against_pattern.py` drives the committed model of
sram8t_array_16x16 with the port edges of the pattern bench's sequence and compares its RBL at
every sample, bit by bit, with the bits that the transistor-level pattern run of the last signoff
read at tt_27, ss_m40 and ff_125 on both kits. A missing or stale signoff output fails the test.

A symbol has one pin for each port or bus of the subcircuit, in the subcircuit's order, so that
xschem's pin list is the SPICE port list. WWL, RWL and PRE_N are inputs, RBL is an output, and
every other pin is inout. A symbol has no schematic of its own: its netlist is the built SPICE.

The build writes the LEF views. `make views` builds both kits and writes the Verilog and the
symbols into `build/<kit>/verilog/` and `build/<kit>/symbol/`. After any change to the sizes, the
timing rules, the layout code or the views code, the committed copies are refreshed with

    make refresh-views

which removes `build/<kit>/` of both kits, builds them afresh with the listed arrays, writes the
views and copies them into `views/<kit>/`. The `[[rebuilt]]` entries of both signoff
configurations compare every committed file with the one just built, and fail on any difference.
A build with an array of another size adds a LEF that is not committed, so signoff needs a build
of the listed arrays.

## Liberty views

`views/<kit>/liberty/<cell>__<corner>.lib` holds the Liberty of sram8t_col16 and of the four
arrays at every corner of the kit's specification, named as in the locked limits file. Each file
is generated by `python -m frieze_tile.liberty characterise --kit KIT --cells CELLS --corners
CORNERS --run NAME`, says so in its header with the run that made it and the netlists it was
simulated on, and is committed with its generator. The characteriser runs the `lib_arcs` deck
template in batch ngspice, one thread a run, on the netlists that `signoff extract` writes, which
it copies into the run's own folder `build/liberty/<run>/<kit>/`. Every run starts from stored
states set by `.ic` on the storage nets. Each result is kept in that folder as it finishes, so a
run that is cut short resumes where it stopped, and `python -m frieze_tile.liberty write`
writes the Liberty files again from the kept figures.

| entry | pins | how it is taken |
|---|---|---|
| read arc, cell_fall and fall_transition | RWL[r] to RBL[c] | a stored 0 on the row and 1 in every other cell, which leaks least into RBL, so the read is slowest. The slower of row 0 and the last row, point by point, stands for every row |
| precharge arc, cell_rise and rise_transition | PRE_N to RBL[c] | RBL at 0 V and every cell storing 0, whose read stacks leak against the precharge |
| setup_falling and hold_falling | WBL[c] and WBLB[c] against WWL[r] | sweeps of the bitline pair's edges against WWL falling, with the design's edge and write pulse, on row 0. The setup is the least time before WWL falls at which new data that leaves 0.4 ns after WWL falls is stored, to 25 ps. The hold is the least time after WWL falls at which data that arrived at that setup may leave, to 10 ps or less. Both are rounded up to 0.1 ps, so data that meets both is written. Where data valid for one edge from the setup is written, the hold gives that window |
| min_pulse_width | WWL (high), RWL (high), PRE_N (low) | the design's write pulse, the read access limit (the latest sample of RBL) and the least PRE_N low time |
| capacitance | every input | charge over swing of bit 0 of each bus and of PRE_N, the bitline pair moving together |
| leakage_power | PRE_N high and low | power from VDD and the inputs held high, the mean over all-0, all-1 and checkerboard data |

Every read arc is taken with RWL rising 3 ns after PRE_N is released. PRE_N rising lifts RBL
above the supply through the precharge pfet's gate overlap, and leakage brings it back, so a read
soon after the release is slower than a later one. The design allows any wait up to
rwl_wait_max_ns (45 ns on both kits). `python -m frieze_tile.studies.read_wait` measures the
read arc of the column against the wait, and run read-wait-1 gives the spread at ff_125, where
the leakage is largest (delay of row 2 at slew 0.12 ns and 1 fF). On sky130A the overshoot
decays through the low-threshold precharge pfet within a few ns, and on ihp-sg13g2 the leakage
of the read stacks lowers RBL over the longest waits.

| kit | 0.1 ns | 3 ns (the Liberty) | 45 ns |
|---|---|---|---|
| sky130A | 0.922 ns | 0.880 ns | 0.846 ns |
| ihp-sg13g2 | 0.404 ns | 0.401 ns | 0.372 ns |

Delays are taken at 50% of the supply and slews from 20% to 80%, over input slews of 0.03,
0.12 and 0.48 ns and loads of 1, 8 and 32 fF. The inputs of the characteriser are straight
ramps, as the library states. The delays are close to linear in both indices. In run models-1
the errors that signoff found between grid points differed from those at grid points of the
same tables by about one percent of the delay.

### Arrays

The columns of an array are not all alike. RBL runs along the right edge of its cell, so its
neighbour is the next column's WBL, which a write driver holds, the WBL of a dummy column, which
floats, or the VDD strap of a tap strip. The strap adds the most (10.6 fF against 2.8 fF of the
WBL beside RBL on sky130A, 22.7 fF of RBL wiring in all on 16 rows, in the extracted netlists of
run liberty-10), so the columns beside a tap
strip are the slowest to read and to precharge, and every array has some. An array's read arcs,
precharge arc, setup and hold times are therefore simulated on the first live column of the
slice of its row count, sram8t_slice_8, _12, _13 or _16. A slice is drawn by the array code with
two live columns and a tap strip between them, so its first live column has the strap beside its
RBL and the same cells, dummy rows and precharge as the array's slowest columns (22.75 against
22.74 fF of RBL wiring on sky130A, run liberty-10). The slices stand in both signoff configurations, where they
pass DRC, LVS and extraction like the arrays, and in `make taps` and `make ihp-rules`. The
netlists carry capacitance only, so a wordline driven at its pin reaches every column at once,
and the row's length enters the Liberty through the pin capacitance of WWL and RWL. The pin
capacitances and the leakage are simulated on the whole array. sram8t_col16 keeps a Liberty of
its own, simulated on itself, whose RBL has a dummy column beside it.

`make liberty-arrays` checks this with `python -m frieze_tile.liberty compare --sample` on each
whole extracted array at tt_27, ss_m40 and ff_125, outside `make test`, and `make liberty-check`
does so on sram8t_array_8x8 at tt_27 in every CI run. On the live column beside a tap strip nearest
the middle of the array, it compares the read arc of row 0 and the precharge arc at the middle
point of their tables with a fresh ngspice run within 5% or 2 ps, and writes row 0 at every
stated setup and hold as `compare --unjudged` does (Models configurations and own checks). The
fresh read writes its 0 through WWL and waits the design's write-to-read time before RWL rises. In run
liberty-arrays-4, with the Liberty of run liberty-11, all 96 comparisons of each kit passed,
and every delay lay within 1% of its fresh run. The Liberty of run liberty-12 has the same read
and precharge tables and takes its setups and holds by the present method; `make liberty-arrays`
was not run on it, so its setups and holds were checked on a whole array only on
sram8t_array_8x8 at tt_27, in `make liberty-check`.

### RBL and the stored bits

Each stored bit is a latch (enable WWL[r], data WBL[c]). RBL is a three-state output, because
only the precharge and the read stacks drive it. Its level is a latch of each column that is set
while PRE_N is low and cleared while a selected row stores 0. Two latches of the cell follow the
reads. READ is set by any read wordline and cleared by a precharge, and HELD is set by a
precharge and cleared once a read is over. RBL floats (`three_state`) while HELD is clear and no
read stack of a stored 0 pulls it low. So RBL holds its precharge until a read ends, a read of a
0 drives it to 0, and from the end of the read until the next precharge it floats. A second
read without a precharge drives only its zeros. The precharge arc is a three_state_enable arc.
Liberty gives no three_state_disable arc for the end of a read, and signoff's liberty check notes
it. The Verilog model follows the same rules (section Views).

Each cell carries the design's timing rules as attributes: write_pulse_ns, write_to_read_ns,
precharge_min_ns, read_end_max_ns, rwl_wait_max_ns (the longest wait from PRE_N release to RWL,
for a read sampled at read_sample_ns) and read_sample_ns. The least pulse widths equal the
first, the third and the last of them. read_sample_ns is the read access limit, which holds
with no load on RBL beyond the column's own. The read tables time RBL at half the supply. With
their larger loads, up to the max_capacitance of 32 fF, a read of 0 reaches 50 mV later than the
read access rows measure it, and on sky130A, on a column beside a tap strip at fs_m40 with 32 fF,
later than the 5 ns limit.

### Models configurations and own checks

The signoff configurations of kind models, `signoff/<config>_lib.toml` (sram8t_col16 at tt_27,
ss_m40 and ff_125) and `signoff/<config>_lib_all.toml` (every cell at every corner), allow only
the inputs of the array's use (no read while PRE_N is low, complementary write bitlines, no read
of a row that is being written) and start every cell at 0. Both are generated by
`python -m frieze_tile.liberty config --kit KIT --scope ci|all`. The whole configurations list the
arrays but leave their Liberty out, with rows in `signoff/pending`, and
`make liberty-arrays` stands in for them.

Signoff's models group simulates every read arc bit by bit, the capacitances, the leakage and
the logic again. Its leakage item puts many copies of the extracted column in one operating
point, which does not finish on sky130A (`doc/ci_budget.md`). The models configurations
therefore run by `make models`, outside `make test`. `make liberty-check`, which `make test`
runs, stands in for what they leave out, at tt_27, ss_m40 and ff_125 on both kits.

| command | what it compares |
|---|---|
| `python -m frieze_tile.liberty compare --unjudged` | the precharge delay and slew at one grid point against a fresh run that precharges RBL from a read of a stored 0 written through WWL, within 5% or 2 ps. Row 0 is written at each stated setup with the data held, and at each stated hold with the data valid only from the stated setup of the same value. Each write must pass, and must fail with the constraint 30% of its size shorter, and at least 50 ps, though never below a data window of one edge. Where the stated setup and hold leave a window of one edge or less, both windows of one edge that cover it, from the setup and up to the hold, must be written |
| `python -m frieze_tile.liberty leakage` | each leakage_power of the column and its cell_leakage_power against fresh operating points of the extracted column with PRE_N at the level its `when` states and each stored pattern of the mean, within a factor of 1.35, the bound of signoff's leakage item. The power is summed over every source of the deck |

Without `--unjudged` and `--sample`, `compare` compares one grid point of every arc, the grid
points going round the table from one arc to the next.

## Building and testing

Two commands cover normal use:

    make         # creates .venv when it is missing, then builds both kits into build/<kit>/
    make test    # runs the steps of the table below, in order

`make test` creates `.venv` when it is missing and runs these steps, each of which must pass
before the next one starts:

| step | runs |
|---|---|
| `pytest -q` | every test under `tests/` except the second-method checks, on builds of both kits in temporary folders of their own |
| `make views` | the build of both kits into `build/<kit>/`, then their Verilog and symbols |
| `make ties` | `frieze_tile.checks.ties` on sram8t_tile, sram8t_tap, sram8t_vcg_tile, sram8t_vcg_tap and sram8t_logic_rows of both kits |
| `make taps` | `frieze_tile.checks.taps` on the column, the slices, the listed arrays and sram8t_vcg_array_16x16 of both kits, and with `--periphery` on the predecoders and row decoders |
| `make ihp-rules` | `frieze_tile.checks.ihp_rules` on both tiles, sram8t_logic_rows, the column, the slices, the listed arrays, sram8t_vcg_array_16x16, the predecoders and the row decoders of ihp-sg13g2 |
| `make signoff` | `signoff/sram8t_sky130.toml` and `signoff/sram8t_sg13g2.toml`, whole and in parallel, then `signoff/sram8t_vcg_sky130.toml` and `signoff/sram8t_vcg_sg13g2.toml` the same way, then `signoff/sram8t_macro_sky130.toml` and `signoff/sram8t_macro_sg13g2.toml` |
| `make second` | the second-method checks in `tests/after_signoff`, on the figures of that signoff run, except the decoder's |
| `make liberty-check` | the column's precharge arc, setup, hold and leakage, which signoff's models group does not judge in CI, against fresh ngspice runs at tt_27, ss_m40 and ff_125, and the Liberty of sram8t_array_8x8 against the whole array at tt_27 (`compare --sample`) |
| `cat signoff/pending` | prints the pending list |

The build of both kits is made once in `make test`. Its stamp `build/kits-16x16.stamp` depends on
every file under `frieze_tile/` and on `designs/*.toml`, so the build is made again only when one
of them changes, and `make refresh-views` removes it with the build. `make test` does not run the
models configurations. `make models` runs `signoff/sram8t_sky130_lib.toml` and
`signoff/sram8t_sg13g2_lib.toml` outside `make test`, and `make rowdec` runs the decoder bench's
configurations `signoff/sram8t_rowdec_<kit>.toml` and then its second simulation.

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

## Datasheets

`doc/datasheet_<kit>.md` describes sram8t_array_16x16 on one kit. It gives the ports, the
operating and timing rules, every row of the specification at every corner with its limit and
margin, the mismatch rows, the pattern test, the faults, the Liberty figures, the sizes and the
open items, with its pictures in `doc/datasheet_<kit>/`. Both are written by
`make datasheet RUN=<name>` from the last signoff run in `build/signoff`, and every table names
that run. `RUN_FROM=<folder>` reads the run from another copy of the project.

A datasheet is made only from a whole signoff run of the committed configuration whose verdict is
SIGNOFF PASS or SIGNOFF OPEN. An OPEN run is accepted because everything that failed in it stands
in `signoff/pending`, and the datasheet lists those items with their pending reasons. A report
that is missing, or whose verdict is FAIL, ERROR or PARTIAL, is refused with one line and a
non-zero exit, and nothing is written.

The generator (`frieze_tile/views/datasheet.py`) reads the run's report.json and spec/values.csv,
the hold and access run folders, the GDS of the run (whose checksums must equal those in the
report), the designs file, the sizing report, `signoff/pending`, the listed misses of the tests
and the Liberty files. `frieze_tile/views/sources.py` names the path of each in one table. The
generator writes nothing when a source or a section of one is missing or cannot be parsed. The
Liberty figures are those of sram8t_col16, grouped per corner by bus and kind, and while
`signoff/pending` holds frieze:view:liberty the datasheet says that the arrays have no Liberty
yet. The plots are drawn as shapes and rendered by KLayout, so the
project needs no plotting package.

## Required tools

The project needs Python 3.11 with the packages in `pyproject.toml` (klayout, laygo2, PyYAML,
Jinja2, spicelib, numpy and pytest), ngspice for the benches and the sizing, Icarus Verilog
(iverilog and vvp) and xschem for the tests of the views, the process kits
under `$PDK_ROOT`, and the `signoff`
command, which runs the kit's KLayout and Magic DRC, Magic and netgen LVS, and extraction.
`make test` needs all of them. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. `make test` runs
`signoff run` on `signoff/sram8t_sky130.toml` and `signoff/sram8t_sg13g2.toml` in parallel, each
under a time-out of 50 minutes, accepts only exit 0 with a last line of `SIGNOFF PASS` or
`SIGNOFF OPEN` from both, and fails on anything else. It does not run the models configurations.
`make models` runs `signoff/sram8t_sky130_lib.toml` and `signoff/sram8t_sg13g2_lib.toml` in the
same way, outside `make test`.

## Sign-off state

`signoff/pending` lists every unmet item and every part of the plan that is not built yet, each
with its reason. No release is cut while it holds a row.
