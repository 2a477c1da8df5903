# Corner crossings

The specification judges the tile, the column and the 16x16 array at fifteen corners on each
kit. These are the five process corners at -40, 27 and 125 C, all at Vmin (0.9 V on sky130A,
0.8 V on ihp-sg13g2), with the kits' typical resistor and capacitor models and with mismatch
sampled at tt_27 only. The crossings below lie inside the specification's ranges but outside its
corners. Each block's benches were run once at every crossing, on the extracted netlists and
outside CI, and judged against the specification's limits and the design's own rows, unchanged.
Every figure on this page comes from run crossings-1 of commit 4ab63c6, apart from the operating
points of the analysis of the misses.

## Crossings

| crossing | process and temperature | supply | resistors and capacitors | benches |
|---|---|---|---|---|
| slow and cold | ss, -40 C | Vmin | high (sky130A), wcs (ihp-sg13g2) | hold, write, read, settle, access, pattern |
| fast and hot at the low supply | ff, 125 C | Vmin | low (sky130A), bcs (ihp-sg13g2) | hold, write, read, settle, access, pattern |
| resistor and capacitor corners | all fifteen corners | Vmin | both corners of the kit | hold, write, read, settle and access at 30 crossings, drv at the 10 of them at 27 C |
| slowest read | the worst corner of read_access | Vmin | high or wcs | pattern |
| nominal supply | ff, 125 C | 1.8 V (sky130A), 1.2 V (ihp-sg13g2) | typical | hold, write, read, settle, access, pattern |
| mismatch | the worst corner of the row | Vmin | typical | 40 samples with the seeds 1 to 40 |

DRV is run at 27 C only, because the specification sets it there. The worst corners were taken
from the values of signoff run so-11, where each row's worst value was found by simulation at all
fifteen corners. Note that the kits name their skewed corners in opposite senses, so the worst
corners differ between the kits.

| row | bench | sky130A | ihp-sg13g2 |
|---|---|---|---|
| hold_snm | hold | fs_125 | ff_125 |
| write_margin | write | fs_125 | sf_m40 |
| read_access | access | fs_m40 | ss_m40 |
| write_settle | settle | sf_m40 | ss_125 |

## Results

A crossing is named by its transistor corner and its resistor and capacitor corner. The line for
the resistor and capacitor corners gives the worst figure of the 30 crossings and the transistor
corner where it was found, which was the same for both resistor and capacitor corners in every
case. The row write_settle is the design's own, and its limit is the design's write-to-read
time. Rows with no limit are stretch rows of the specification, printed for reference.

### sram8t_tile on sky130A

| crossing | hold_snm (mV) | write_margin (mV) | read_current_ratio | drv (V) | write_settle (ns) | hold_leakage_power (nW) | run |
|---|---|---|---|---|---|---|---|
| limit | at least 100 | at least 80 | at least 100 | at most 0.40 | at most 25 | none | |
| ss_m40, high | 390.4 | 247.7 | 1.057e6 | | 6.289 | 0.004861 | crossings-1 |
| ff_125, low | 295.2 | 216.9 | 13883 | | 0 | 27.71 | crossings-1 |
| resistor and capacitor corners, worst | 254.1 (fs_125) | 149.5 (fs_125) | 13883 (ff_125) | 0.3328 (fs_27) | 18.95 (sf_m40) | 27.71 (ff_125) | crossings-1 |
| ff_125, typical, 1.8 V | 632.7 | 857.4 | 82934 | | 0 | 280.8 | crossings-1 |

| row | corner, 40 seeds | judged on | figure | limit | run |
|---|---|---|---|---|---|
| hold_snm_mismatch | fs_125, typical | mean less 3 sigma | 208.4 mV | at least 60 mV | crossings-1 |
| write_margin_mismatch (stretch) | fs_125, typical | mean less 3 sigma | 113.3 mV | at least 80 mV | crossings-1 |
| write_settle | sf_m40, typical | worst sample (seed 18) | 36.03 ns, missed | at most 25 ns | crossings-1 |

### sram8t_tile on ihp-sg13g2

| crossing | hold_snm (mV) | write_margin (mV) | read_current_ratio | drv (V) | write_settle (ns) | hold_leakage_power (nW) | run |
|---|---|---|---|---|---|---|---|
| limit | at least 100 | at least 80 | at least 100 | at most 0.40 | at most 2 | none | |
| ss_m40, wcs | 363.9 | 222.0 | 8.782e7 | | 0.1475 | 8.888e-5 | crossings-1 |
| ff_125, bcs | 302.9 | 339.2 | 677.0 | | 0.1008 | 7.605 | crossings-1 |
| resistor and capacitor corners, worst | 302.9 (ff_125) | 194.1 (sf_m40) | 677.0 (ff_125) | 0.1419 (fs_27) | 0.1608 (ss_125) | 7.605 (ff_125) | crossings-1 |
| ff_125, typical, 1.2 V | 414.9 | 617.6 | 1648 | | 0 | 14.46 | crossings-1 |

| row | corner, 40 seeds | judged on | figure | limit | run |
|---|---|---|---|---|---|
| hold_snm_mismatch | ff_125, typical | mean less 3 sigma | 260.7 mV | at least 60 mV | crossings-1 |
| write_margin_mismatch (stretch) | sf_m40, typical | mean less 3 sigma | 146.7 mV | at least 80 mV | crossings-1 |
| write_settle | ss_125, typical | worst sample (seed 40) | 0.1840 ns | at most 2 ns | crossings-1 |

### sram8t_col16 on sky130A

| crossing | read_access (ns) | read_rbl_before_rwl (mV) | read_bitline_swing (mV) | run |
|---|---|---|---|---|
| limit | at most 5 | at least 50 | none | |
| ss_m40, high | 3.202 | 885.5 | 878.8 | crossings-1 |
| ff_125, low | 1.112 | 862.4 | 888.3 | crossings-1 |
| resistor and capacitor corners, worst | 4.185 (fs_m40) | 862.4 (ff_125) | 871.2 (sf_m40, least) | crossings-1 |
| ff_125, typical, 1.8 V | 0.2513 | 1675 | 1786 | crossings-1 |
| fs_m40, typical, 40 seeds, worst sample | 6.827 (seed 34), missed | 902.8 | 660.6 (seed 34, least) | crossings-1 |

### sram8t_col16 on ihp-sg13g2

| crossing | read_access (ns) | read_rbl_before_rwl (mV) | read_bitline_swing (mV) | run |
|---|---|---|---|---|
| limit | at most 5 | at least 50 | none | |
| ss_m40, wcs | 2.364 | 772.4 | 769.4 | crossings-1 |
| ff_125, bcs | 0.8093 | 712.7 | 695.6 | crossings-1 |
| resistor and capacitor corners, worst | 2.364 (ss_m40) | 712.7 (ff_125) | 695.6 (ff_125, least) | crossings-1 |
| ff_125, typical, 1.2 V | 0.4851 | 1074 | 1051 | crossings-1 |
| ss_m40, typical, 40 seeds, worst sample | 3.294 | 771.8 | 767.5 (least) | crossings-1 |

### sram8t_array_16x16

| kit | crossing | pattern_errors | pattern_bits | run |
|---|---|---|---|---|
| | limit | at most 0 | at least 128 | |
| sky130A | ss_m40, high | 0 | 144 | crossings-1 |
| sky130A | fs_m40, high (slowest read) | 0 | 144 | crossings-1 |
| sky130A | ff_125, low | 0 | 144 | crossings-1 |
| sky130A | ff_125, typical, 1.8 V | 0 | 144 | crossings-1 |
| ihp-sg13g2 | ss_m40, wcs (also the slowest read) | 0 | 144 | crossings-1 |
| ihp-sg13g2 | ff_125, bcs | 0 | 144 | crossings-1 |
| ihp-sg13g2 | ff_125, typical, 1.2 V | 0 | 144 | crossings-1 |

The pattern bench runs without mismatch, so it does not see the two misses below.

## Misses

Both misses are on sky130A under mismatch, at the slowest corner of a timing row. Each is listed
in the pending list with its figure. The design was not changed by this study.

### Read access at fs_m40 with mismatch

Three of the 40 samples read a 0 in more than 5 ns. Without mismatch the same corner reads in
4.185 ns.

| seed | read_access (ns) | RDG threshold shift (mV) | RDA threshold shift (mV) | read current, RBL at VDD (uA) |
|---|---|---|---|---|
| none | 4.185 | 0 | 0 | 11.75 |
| 34 | 6.827 | +43.6 | +9.2 | 6.67 |
| 31 | 5.898 | +7.6 | +35.4 | 8.78 |
| 5 | 5.051 | +14.7 | +10.1 | 9.62 |

Over the 40 samples the mean is 4.228 ns and the standard deviation 0.671 ns. The printed levels
of seed 34 show a read that completes but is slow. QB of the read row stood at 0.905 V when RWL
crossed half the supply, RBL ended the window at 0.15 mV, both neighbour patterns were slow
(6.780 and 6.827 ns), and the lowest RBL before RWL was 903.3 mV.

The threshold shifts and currents come from operating points run by hand after crossings-1, on
the run's extracted column with the headers of the same samples, with RWL of the read row high,
its QB at VDD and RBL held at VDD. They are not part of the study. The shifts are those of the kit's mismatch term of the read-stack devices, whose standard
deviation is 12.4 mV at 1.76/0.15 um, so seed 34 draws 3.5 sigma on RDG. At fs, -40 C and 0.9 V
the read stack runs about 50 mV above its threshold (BSIM threshold 0.848 V on RDG with its gate
at 0.9 V), and its current depends almost exponentially on the threshold. At seed 34, 43.6 mV
more on RDG cut the current by 43%, and the read, which follows C dV / I, took 63% longer. Note that the 16x16 array holds 256 read stacks, so its slowest cell lies further out in the
distribution than 40 samples reach.

### Write settle at sf_m40 with mismatch

Eight of the 40 samples settle later than the design's write-to-read time of 25 ns (36.03, 34.79,
34.33, 28.84, 27.92, 26.98, 26.25 and 26.01 ns at seeds 18, 40, 39, 4, 28, 13, 31 and 33). Without
mismatch the corner settles in 18.95 ns. Over the 40 samples the mean is 20.69 ns and the standard
deviation 6.52 ns. In all eight the late write is the write of a 0. At seed 18 the write of a 1
took 24.61 ns as well, because the threshold of the pull-up of Q was drawn 43.0 mV larger than at
the corner.

After a write of 0, AX can raise QB only to one nfet threshold below VDD, which at 0.9 V and
-40 C is a small part of the supply, and the pull-up of QB (a pfet of 1.05/0.15 um) raises it the
rest of the way. At sf, -40 C on sky130A the pfet is the slow device and works close to its
threshold. Operating points run by hand after crossings-1, on the
run's extracted tile with the headers of the same samples, Q at 0 V and QB held at 0.81 V (90% of
VDD), gave these pull-up currents.

| seed | write_settle (ns) | pull-up threshold shift (mV) | pull-up current at QB = 0.81 V (nA) |
|---|---|---|---|
| none | 18.95 | 0 | 93.2 |
| 18 | 36.03 | 28.8 larger | 55.6 |
| 40 | 34.79 | 29.9 larger | 54.6 |
| 39 | 34.33 | 29.0 larger | 55.4 |
| 1 | 9.01 | 37.2 smaller | 183.3 |

The standard deviation of the kit's mismatch term for this pfet is 14.8 mV, so a shift of about 2
sigma on the pull-up alone takes the write of 0 past the write-to-read time. The settle time goes
roughly as the inverse of the pull-up current.

## Resistor and capacitor corners

The extracted netlists hold the wiring as plain capacitors from the extraction, and the blocks
contain no resistor or capacitor device of the kits. The kits' resistor and capacitor corners
therefore change no element that the benches simulate. At the 30 crossings of each kit, all 250
figures that so-11 also printed at the same transistor corner agreed with so-11 to the
sixth significant digit. A corner of the extraction itself (wider or thicker wiring) is not
offered by the extraction and was not run.

## Method

The study is `python -m frieze_tile.studies.crossings`. It extracts sram8t_tile, sram8t_col16
and sram8t_array_16x16 with `signoff extract` for each kit in turn and copies the netlists into
the run's folder, because build/extracted is shared by the kits. For each crossing it writes a
model header in the form of signoff's own headers.

| kit | transistors | resistors and capacitors | mismatch |
|---|---|---|---|
| sky130A | section of the process corner in libs.tech/combined/sky130.lib.spice, with its includes made absolute | the resistor and capacitor lines of section hh (high) or ll (low) in place of the typical ones | section of the process corner with _mm |
| ihp-sg13g2 | cornerMOSlv.lib and cornerMOShv.lib at mos_ and the process corner, cornerDIO.lib at the diode corner (tt for sf and fs) | cornerRES.lib and cornerCAP.lib at wcs or bcs, cornerHBT.lib at typical | the _mismatch sections |

Each header ends with the seed (1 without mismatch), the temperature and the supply. ngspice
reads the kit's start-up file, which on sky130A is the kit's spinit (it selects HSPICE
compatibility) and on ihp-sg13g2 the kit's .spiceinit, which the benches copy beside each deck
(in run crossings-1 the study still handed ngspice a copy of it as the user's start-up file, with
the same content). Every bench runs
as signoff runs it, with the same environment variables and one folder for each run. Checks made
before the run, with the study's own functions in a scratch folder, reproduced signoff's figures.
The header of a typical crossing matched signoff's line for line apart from its title, and seed 5
at tt_27 gave hold SNM
342.975 mV on sky130A and 339.399 mV on ihp-sg13g2, the same as sample 5 of so-11.

A row with a statistic (hold_snm_mismatch and write_margin_mismatch) is judged on the mean less
three times the sample standard deviation of its 40 samples. Every other row at a mismatch
crossing is judged on each sample, and the worst sample is given. A bench that fails, or a figure
that a bench did not print, counts as a missed row.

## Running the study

Run crossings-1 was started from the project's root with the built cells of both kits in build/.
The option --values names the build/signoff folder that holds the output of signoff run so-11.

    taskset -c 4-7 .venv/bin/python -m frieze_tile.studies.crossings --run crossings-1 --values FOLDER

It ran 657 benches on four workers, each bench in its own folder under build/crossings/crossings-1
with one thread for each ngspice run, and took 3724 s while other work shared the same four
cores. The pattern bench took 747 to 805 s for each run on sky130A and 287 to 338 s on
ihp-sg13g2. The study writes results.csv and tables.md into the run's folder, and the output of
crossings-1 was kept in build/logs/crossings-1.log. The study exits 1 when a row is missed, as
crossings-1 did.
