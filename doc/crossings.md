# Corner crossings

The specification judges the tile, the column and the 16x16 array at fifteen corners on each
kit. These are the five process corners at -40, 27 and 125 C, all at Vmin (0.9 V on sky130A,
0.8 V on ihp-sg13g2), with the kits' typical resistor and capacitor models and with mismatch
sampled at tt_27 only. The crossings below lie inside the specification's ranges but outside its
corners. Each block's benches were run once at every crossing, on the extracted netlists and
outside CI, and judged against the specification's limits and the design's own rows, unchanged.
The figures of sky130A come from run crossings-2, made with the sizes of run
sizing-sky130A-mismatch-2 (design review M1 and M2), and those of ihp-sg13g2, whose sizes did not
change, from run crossings-1 of commit 4ab63c6. The section "Misses of crossings-1" keeps the two
sky130A misses that crossings-1 found with the earlier sizes, with operating points run by hand
for their analysis.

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
from the values of a signoff run, where each row's worst value was found by simulation at all
fifteen corners: run so-11 for crossings-1, and for crossings-2 the values of the sky130A spec
group of run so-14 (the same build that run so-15 judged whole, with the same values). Note that the kits name their skewed corners in opposite senses, so the worst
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
| ss_m40, high | 384.8 | 252.7 | 1.107e6 | | 5.699 | 0.004861 | crossings-2 |
| ff_125, low | 275.3 | 195.7 | 30130 | | 0 | 54.8 | crossings-2 |
| resistor and capacitor corners, worst | 231.1 (fs_125) | 138.9 (fs_125) | 25410 (sf_125) | 0.35 (fs_27) | 14.16 (sf_m40) | 54.8 (ff_125) | crossings-2 |
| ff_125, typical, 1.8 V | 580.9 | 783.7 | 2.7e5 | | 0 | 606.7 | crossings-2 |

| row | corner, 40 seeds | judged on | figure | limit | run |
|---|---|---|---|---|---|
| hold_snm_mismatch | fs_125, typical | mean less 3 sigma | 177.8 mV | at least 60 mV | crossings-2 |
| write_margin_mismatch (stretch) | fs_125, typical | mean less 3 sigma | 104.7 mV | at least 80 mV | crossings-2 |
| write_settle and write_settle_mismatch | sf_m40, typical | worst sample (seed 4) | 23.11 ns; mean 14.65 ns, sigma 3.03 ns, none of 40 late | at most 25 ns | crossings-2 |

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
| ss_m40, high | 3.231 | 883.7 | 874.9 | crossings-2 |
| ff_125, low | 1.893 | 857.9 | 883.6 | crossings-2 |
| resistor and capacitor corners, worst | 3.945 (fs_m40) | 857.9 (ff_125) | 867.4 (sf_m40, least) | crossings-2 |
| ff_125, typical, 1.8 V | 0.4853 | 1707 | 1784 | crossings-2 |
| fs_m40, typical, 40 seeds, worst sample | 4.320 (seed 17); mean 3.970 ns, sigma 0.170 ns, none of 40 late | 901.8 | 883.0 (seed 17, least) | crossings-2 |

The row read_access_mismatch of the project's own configuration judges the same 40 samples
with the same limit, so crossings-2 prints it beside read_access with the same figure.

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
| sky130A | ss_m40, high | 0 | 144 | crossings-2 |
| sky130A | fs_m40, high (slowest read) | 0 | 144 | crossings-2 |
| sky130A | ff_125, low | 0 | 144 | crossings-2 |
| sky130A | ff_125, typical, 1.8 V | 0 | 144 | crossings-2 |
| ihp-sg13g2 | ss_m40, wcs (also the slowest read) | 0 | 144 | crossings-1 |
| ihp-sg13g2 | ff_125, bcs | 0 | 144 | crossings-1 |
| ihp-sg13g2 | ff_125, typical, 1.2 V | 0 | 144 | crossings-1 |

The pattern bench runs without mismatch. Run crossings-2 missed no row on sky130A.

With the new sizes the read of sky130A at ff, 125 C is slower than before (1.893 against
1.112 ns, and 0.4853 against 0.2513 ns at 1.8 V); the read stack is now 0.30 um long. Its slowest
corner is still fs, -40 C.

### sram8t_vcg_array_16x16

CI judges the read rows of the VCG array at tt_27, ss_m40, ff_125, sf_m40 and fs_m40 only, and
its access bench is not in the configurations (runs vcg-access-5 and vcg-access-6 give those
corners). The same bench ran once at the ten other corners, at Vmin with the kits' typical
resistor and capacitor models and without mismatch, by `python -m frieze_tile.studies.vcg_access`
on the array that the VCG configuration extracts with resistance. Runs vcg-crossings-1 and
vcg-crossings-2 were made on the VCG array of commit 4581dfa, with two or three decks at a time
beside other work on the same cores. On sky130A, vcg-crossings-2 ran fs_27 and fs_125 alone, and
their decks in vcg-crossings-1 were ended.

| kit | corner | read_access (ns) | read_rbl_before_rwl (mV) | read_bitline_swing (mV) | RGND (mV) | run |
|---|---|---|---|---|---|---|
| | limit | at most 5 | at least 50 | stretch | | |
| ihp-sg13g2 | tt_m40 | 1.955 | 806.1 | 803.2 | 6.2 | vcg-crossings-1 |
| ihp-sg13g2 | tt_125 | not measured | not measured | not measured | | vcg-crossings-1 |
| ihp-sg13g2 | ss_27 | 2.931 | 803.8 | 801.4 | 4.4 | vcg-crossings-1 |
| ihp-sg13g2 | ss_125 | 2.512 | 805.1 | 800.2 | -1.6 | vcg-crossings-1 |
| ihp-sg13g2 | ff_m40 | 1.354 | 805.5 | 799.8 | 1.9 | vcg-crossings-1 |
| ihp-sg13g2 | ff_27 | 1.294 | 805.9 | 798.7 | 1.7 | vcg-crossings-1 |
| ihp-sg13g2 | sf_27 | 2.287 | 806.3 | 802.1 | 0.1 | vcg-crossings-1 |
| ihp-sg13g2 | sf_125 | 2.030 | 805.8 | 798.4 | 4.5 | vcg-crossings-1 |
| ihp-sg13g2 | fs_27 | not measured | not measured | not measured | | vcg-crossings-1 |
| ihp-sg13g2 | fs_125 | not measured | not measured | not measured | | vcg-crossings-1 |
| sky130A | tt_m40 | 4.456 | 919.1 | 909.8 | 3.3 | vcg-crossings-1 |
| sky130A | tt_125 | 3.499 | 905.3 | 890.9 | 3.7 | vcg-crossings-1 |
| sky130A | ss_27 | 4.636 | 917.6 | 892.1 | 4.0 | vcg-crossings-1 |
| sky130A | ss_125 | 4.286 | 921.6 | 900.1 | 2.7 | vcg-crossings-1 |
| sky130A | ff_m40 | 3.396 | 923.4 | 930.9 | 3.6 | vcg-crossings-1 |
| sky130A | ff_27 | 2.991 | 919.6 | 912.2 | 3.2 | vcg-crossings-1 |
| sky130A | sf_27 | 2.841 | 917.5 | 918.2 | 2.6 | vcg-crossings-1 |
| sky130A | sf_125 | 2.761 | 922.6 | 921.3 | 4.3 | vcg-crossings-1 |
| sky130A | fs_27 | 5.170 | 906.1 | 833.8 | 2.5 | vcg-crossings-2 |
| sky130A | fs_125 | 5.532 | 899.9 | 820.7 | 4.7 | vcg-crossings-2 |

RGND is taken at the far end of the row when the slowest column of the row of zeros passes
50 mV. On ihp-sg13g2 the operating point at tt_125, fs_27 and fs_125 printed a singular matrix
at a node of the extracted wiring before gmin stepping converged, which the project's simulation
runner refuses, so those three corners have no figure. They are listed in `signoff/pending`.

On sky130A the read misses the 5 ns limit at fs_27 (5.170 ns) and fs_125 (5.532 ns), as it does
at ss_m40 and fs_m40 among the corners of the configurations (design review G1), and meets it at
the eight other corners. At fs_125 the alternate pattern also took 5.159 ns. RBL before RWL stayed
at 899.9 mV or more on sky130A and 803.8 mV or more on ihp-sg13g2, far above the 50 mV limit,
and no read failed the 50 mV criterion. The ihp-sg13g2 read meets the limit at the seven corners
measured, with 2.931 ns at ss_27 the slowest.

## Misses of crossings-1

Both misses were on sky130A under mismatch, at the slowest corner of a timing row, with the sizes
of release 1 (PU 1.05/0.15 um, PD 0.84 um, AX 1.73 um, RDG and RDA 1.76/0.15 um). They were
mended by sizing under mismatch (design review M1 and M2), and crossings-2 met both with the new
sizes. The figures of this section are from crossings-1 and the operating points named in it.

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

The mended sizes widen the pull-up to 2.60/0.15 um, with AX 2.30 um to keep the write margin and
PD 0.63 um, and make the read stack 1.93/0.30 um, 2.2 times the gate area of
1.76/0.15 um. In crossings-2 the slowest read at fs_m40 is 4.320 ns (seed 17) and the slowest
settle at sf_m40 23.11 ns (seed 4).

## Resistor and capacitor corners

The extracted netlists hold the wiring as plain capacitors from the extraction, and the blocks
contain no resistor or capacitor device of the kits. The kits' resistor and capacitor corners
therefore change no element that the benches simulate. At the 30 crossings of each kit, all 250
figures that so-11 also printed at the same transistor corner agreed with so-11 to the
sixth significant digit in crossings-1. That comparison was not repeated whole for crossings-2;
there the high and low crossings of each transistor corner gave the same figures in every row of
the tables above, and the worst figures of four rows were read against so-14's values at the same
corners: read_access 3.945 ns (fs_m40), write_margin 138.9 mV and hold_snm 231.1 mV (fs_125) and
write_settle 14.16 ns (sf_m40), each equal to four significant digits. A corner of the extraction itself (wider or thicker wiring) is not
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

Run crossings-2 was started the same way on sky130A only, with the build that signoff runs so-14
and so-15 judged and the values of so-14's sky130A spec group copied to build/values-so-14:

    taskset -c 4-7 .venv/bin/python -m frieze_tile.studies.crossings --run crossings-2 --kits sky130A --values build/values-so-14 --workers 4

It ran 329 benches in 649 s of wall time (10 min 49 s with the extraction), sharing the four
cores with a signoff run for its first 9 minutes, and exited 0 with no row missed. Its output was
kept in build/logs/crossings-2.log.
