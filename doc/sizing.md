# Bitcell sizing

The sizes of the 8T bitcell are chosen by frieze_tile/sizing.py from DC simulations of the
schematic of sram8t_tile at every corner of the specification, at the specification's supply.
The 6T core is sized first and the read stack second. The choice depends only on the rows of
the locked limits file, so the same command gives the same sizes.

## 6T core

Every candidate of a small grid of sizes is simulated at every corner. Hold SNM is the smaller
lobe of the hold butterfly (the hold testbench's own deck), and write margin is the worse of
writing 0 and 1 from a DC sweep of WWL (the second method of the write testbench). The relative
margin of a row is its worst-corner value less the limit, over the limit (100 mV for hold SNM,
80 mV for write margin). The chosen candidate has the largest smaller relative margin of the
two rows. Candidates within 0.01 of the best that meet both limits are taken as ties, and the
one with the least sum of W*L over the six core devices is chosen, because the cell area grows
with the widths.

The pull-up width stays at the kit minimum. The pull-ups are lengthened first, because with
minimum-length pull-ups write margin is the tight row, at the cold corner with the slow nfet and
the fast pfet (the design review, finding R4). The pull-down and access widths are kept between the minimum and
about twice the starting sizes, because the cell pitch follows them. Every size lies on the kit's
sizing grid, and every length not listed is the minimum.

| kit | PU L (um) | PD W (um) | AX W (um) | RDG and RDA W (um) |
|---|---|---|---|---|
| sky130A | 0.15, 0.30, 0.45 | 0.42, 0.84 | 0.84, 1.20 | 0.42 to 1.68 |
| ihp-sg13g2 | 0.13, 0.20, 0.26, 0.33, 0.39, 0.46, 0.52 | 0.15, 0.30, 0.45 | 0.30, 0.40, 0.60, 0.80 | 0.15 to 0.80 |

## Read stack

RDG and RDA have equal widths, because the layout draws them on one diffusion, and the minimum
length. Their width is the smallest on the sizing grid for which the access estimate is at most
half the read_access limit at every corner. The estimate is C (VDD - 50 mV) / I,
with I the read current of the read testbench on the schematic (RWL and RBL at VDD, QB high) and
C 16 times the drain capacitance of one RDA. The drain capacitance is taken from an AC
simulation of the device model at 0 V on the drain, where the junction is widest, with gate,
source and body at ground, as on an unselected cell. Its diffusion reaches the kit's source and
drain extension rule beyond the gate.

The widest width is simulated first at every corner, and the corner with the slowest estimate is
searched in batches of widths, one simulation each. The width found is then simulated at every
corner, and the search repeats at any corner that still misses. The 6T core candidates carry a
read stack of the minimum width. Their hold SNM and write margin hold for the chosen read stack
as well, because RDG loads QB with its gate alone and the DC sweeps see no gate current.

Note that this is an estimate until the access testbench on sram8t_col16 exists. It leaves out
the RBL wire, the precharge device and the fall of the read current as RBL drops, which the
factor of two is meant to cover.

## sky130A

| run | command | date | jobs | ngspice runs | wall time |
|---|---|---|---|---|---|
| sizing-sky130A-2026-12-24 | `python -m frieze_tile.sizing --kit sky130A --jobs 6 --out build/sizing` | 2026-12-24 | 6 | 739 | 11.4 min |

Every figure in this section is from run sizing-sky130A-2026-12-24. The chosen sizes are written to the kit's designs file.

| device | W (um) | L (um) |
|---|---|---|
| PU | 0.42 | 0.30 |
| PD | 0.42 | 0.15 |
| AX | 1.20 | 0.15 |
| RDG | 1.29 | 0.15 |
| RDA | 1.29 | 0.15 |

The worst corner of each figure of the chosen sizes:

| figure | worst | corner | target | relative margin |
|---|---|---|---|---|
| hold SNM | 289.3 mV | sf, -40 C | 100 mV or more | 1.89 |
| write margin | 227.3 mV | fs, 27 C | 80 mV or more | 1.84 |
| read current ratio | 1.64e+04 | ff, 125 C | 100 or more |  |
| access estimate | 2.50 ns | fs, -40 C | 2.5 ns or less |  |

Margins and read figures of the chosen sizes at every corner, at 0.9 V. RBL C is 16 times the drain capacitance of RDA, and the access estimate is C (VDD - 50 mV) over the read current. Hold SNM and write margin are those of the chosen candidate.

| corner | hold SNM (mV) | write margin (mV) | read current (uA) | RBL C (fF) | access estimate (ns) | read current ratio |
|---|---|---|---|---|---|---|
| tt, -40 C | 386.9 | 336.2 | 14.97 | 17.70 | 1.00 | 1.1e+06 |
| tt, 27 C | 390.5 | 312.8 | 19.08 | 18.42 | 0.82 | 1.17e+06 |
| tt, 125 C | 382.1 | 299.3 | 22.68 | 18.06 | 0.68 | 4.59e+04 |
| ss, -40 C | 398.5 | 315.5 | 8.91 | 19.34 | 1.84 | 6.53e+05 |
| ss, 27 C | 397.9 | 297.5 | 12.95 | 19.69 | 1.29 | 9.23e+05 |
| ss, 125 C | 377.8 | 290.3 | 17.15 | 21.80 | 1.08 | 1.26e+05 |
| ff, -40 C | 361.7 | 357.8 | 23.73 | 15.90 | 0.57 | 1.73e+06 |
| ff, 27 C | 369.0 | 330.8 | 27.15 | 15.94 | 0.50 | 9.04e+05 |
| ff, 125 C | 370.8 | 311.9 | 29.31 | 15.87 | 0.46 | 1.64e+04 |
| sf, -40 C | 289.3 | 446.0 | 26.92 | 14.86 | 0.47 | 1.97e+06 |
| sf, 27 C | 301.3 | 421.7 | 30.49 | 14.91 | 0.42 | 1.22e+06 |
| sf, 125 C | 320.6 | 386.6 | 33.27 | 14.85 | 0.38 | 2.27e+04 |
| fs, -40 C | 362.3 | 230.9 | 6.93 | 20.36 | 2.50 | 5.08e+05 |
| fs, 27 C | 348.2 | 227.3 | 10.59 | 21.06 | 1.69 | 7.43e+05 |
| fs, 125 C | 322.8 | 230.9 | 14.30 | 21.05 | 1.25 | 8.3e+04 |

Single devices of W/L = 1 um / 0.15 um: on current at |Vgs| = |Vds| = 0.9 V, off current at Vgs = 0, and the capacitance of a 1 um drain with gate, source and body at ground.

| corner | nfet on (uA) | pfet on (uA) | nfet off (pA/um) | pfet off (pA/um) | drain C (fF/um) |
|---|---|---|---|---|---|
| tt, -40 C | 27.0 | 3.5 | 0.91 | 0.936 | 0.861 |
| tt, 27 C | 32.9 | 11.6 | 1 | 33.9 | 0.894 |
| tt, 125 C | 38.3 | 26.4 | 18.8 | 7.71e+03 | 0.989 |
| ss, -40 C | 15.9 | 1.2 | 0.91 | 0.911 | 0.942 |
| ss, 27 C | 22.1 | 6.4 | 0.922 | 4.45 | 0.959 |
| ss, 125 C | 28.8 | 18.6 | 5.13 | 1.98e+03 | 1.052 |
| ff, -40 C | 43.3 | 8.5 | 0.914 | 1.71 | 0.773 |
| ff, 27 C | 47.3 | 19.0 | 1.69 | 311 | 0.813 |
| ff, 125 C | 49.2 | 35.4 | 79 | 3.04e+04 | 0.929 |
| sf, -40 C | 47.9 | 0.7 | 0.912 | 0.911 | 0.722 |
| sf, 27 C | 52.5 | 5.4 | 1.4 | 3.29 | 0.726 |
| sf, 125 C | 56.5 | 18.3 | 63.3 | 1.76e+03 | 0.725 |
| fs, -40 C | 12.5 | 9.4 | 0.91 | 1.78 | 0.991 |
| fs, 27 C | 17.9 | 19.5 | 0.928 | 290 | 1.023 |
| fs, 125 C | 23.5 | 35.1 | 5.99 | 2.66e+04 | 1.028 |

The ten best of the 12 candidates, with the read stack at its minimum width. The chosen candidate (pu300_pd420_ax1200) gave 289.3 mV of hold SNM and 227.3 mV of write margin at their worst corners.

| PU L (um) | PD W (um) | AX W (um) | hold SNM (mV) | write margin (mV) | score | core W*L (um2) |
|---|---|---|---|---|---|---|
| 0.30 | 0.42 | 1.20 | 289.3 (sf, -40 C) | 227.3 (fs, 27 C) | 1.841 | 0.738 |
| 0.45 | 0.42 | 0.84 | 266.4 (sf, -40 C) | 226.4 (fs, 27 C) | 1.664 | 0.756 |
| 0.45 | 0.42 | 1.20 | 266.4 (sf, -40 C) | 257.0 (fs, 27 C) | 1.664 | 0.864 |
| 0.30 | 0.84 | 1.20 | 287.1 (sf, -40 C) | 212.0 (fs, 27 C) | 1.650 | 0.864 |
| 0.45 | 0.84 | 1.20 | 264.0 (sf, -40 C) | 245.3 (fs, 27 C) | 1.640 | 0.990 |
| 0.45 | 0.84 | 0.84 | 264.0 (sf, -40 C) | 211.1 (fs, 125 C) | 1.639 | 0.882 |
| 0.30 | 0.42 | 0.84 | 289.3 (sf, -40 C) | 192.2 (fs, 125 C) | 1.403 | 0.630 |
| 0.30 | 0.84 | 0.84 | 287.1 (sf, -40 C) | 176.0 (fs, 125 C) | 1.200 | 0.756 |
| 0.15 | 0.42 | 1.20 | 232.5 (fs, 125 C) | 150.8 (fs, -40 C) | 0.885 | 0.612 |
| 0.15 | 0.84 | 1.20 | 275.8 (fs, 125 C) | 133.7 (fs, -40 C) | 0.671 | 0.738 |

Widths of RDG and RDA tried at the slowest corner, against the 2.5 ns target:

| W (um) | corner | access estimate (ns) | meets |
|---|---|---|---|
| 0.595 | fs, -40 C | 5.71 | no |
| 0.775 | fs, -40 C | 3.92 | no |
| 0.955 | fs, -40 C | 3.39 | no |
| 1.135 | fs, -40 C | 2.83 | no |
| 1.16 | fs, -40 C | 2.77 | no |
| 1.185 | fs, -40 C | 2.71 | no |
| 1.21 | fs, -40 C | 2.65 | no |
| 1.235 | fs, -40 C | 2.60 | no |
| 1.26 | fs, -40 C | 2.55 | no |
| 1.285 | fs, -40 C | 2.51 | no |
| 1.29 | fs, -40 C | 2.50 | yes |
| 1.295 | fs, -40 C | 2.49 | yes |
| 1.30 | fs, -40 C | 2.48 | yes |
| 1.305 | fs, -40 C | 2.47 | yes |
| 1.31 | fs, -40 C | 2.46 | yes |
| 1.315 | fs, -40 C | 2.46 | yes |
| 1.495 | fs, -40 C | 2.22 | yes |
| 1.68 | fs, -40 C | 2.06 | yes |

## ihp-sg13g2

| run | command | date | jobs | ngspice runs | wall time |
|---|---|---|---|---|---|
| sizing-ihp-sg13g2-2026-12-24 | `python -m frieze_tile.sizing --kit ihp-sg13g2 --jobs 6 --out build/sizing` | 2026-12-24 | 6 | 3959 | 6.2 min |

Every figure in this section is from run sizing-ihp-sg13g2-2026-12-24. The chosen sizes are written to the kit's designs file.

| device | W (um) | L (um) |
|---|---|---|
| PU | 0.15 | 0.33 |
| PD | 0.30 | 0.13 |
| AX | 0.80 | 0.13 |
| RDG | 0.15 | 0.13 |
| RDA | 0.15 | 0.13 |

The worst corner of each figure of the chosen sizes:

| figure | worst | corner | target | relative margin |
|---|---|---|---|---|
| hold SNM | 293.1 mV | ff, 125 C | 100 mV or more | 1.93 |
| write margin | 237.3 mV | ss, -40 C | 80 mV or more | 1.97 |
| read current ratio | 677 | ff, 125 C | 100 or more |  |
| access estimate | 0.37 ns | ss, -40 C | 2.5 ns or less |  |

Margins and read figures of the chosen sizes at every corner, at 0.8 V. RBL C is 16 times the drain capacitance of RDA, and the access estimate is C (VDD - 50 mV) over the read current. Hold SNM and write margin are those of the chosen candidate.

| corner | hold SNM (mV) | write margin (mV) | read current (uA) | RBL C (fF) | access estimate (ns) | read current ratio |
|---|---|---|---|---|---|---|
| tt, -40 C | 362.5 | 274.1 | 10.18 | 2.68 | 0.20 | 1.36e+07 |
| tt, 27 C | 347.5 | 318.9 | 11.23 | 2.72 | 0.18 | 2.74e+05 |
| tt, 125 C | 315.9 | 386.1 | 12.39 | 2.81 | 0.17 | 3.24e+03 |
| ss, -40 C | 368.0 | 237.3 | 5.57 | 2.74 | 0.37 | 6.6e+07 |
| ss, 27 C | 358.9 | 278.9 | 6.46 | 2.78 | 0.32 | 4.98e+06 |
| ss, 125 C | 336.8 | 343.7 | 7.74 | 2.88 | 0.28 | 2.59e+04 |
| ff, -40 C | 349.4 | 309.3 | 16.51 | 2.63 | 0.12 | 1.33e+06 |
| ff, 27 C | 329.9 | 353.3 | 17.31 | 2.66 | 0.12 | 3.38e+04 |
| ff, 125 C | 293.1 | 422.9 | 17.81 | 2.74 | 0.12 | 677 |
| sf, -40 C | 348.1 | 238.1 | 7.65 | 2.71 | 0.27 | 3.89e+07 |
| sf, 27 C | 342.9 | 280.5 | 8.64 | 2.75 | 0.24 | 1.15e+06 |
| sf, 125 C | 323.3 | 346.9 | 9.89 | 2.85 | 0.22 | 8.97e+03 |
| fs, -40 C | 347.9 | 309.3 | 13.11 | 2.65 | 0.15 | 4.54e+06 |
| fs, 27 C | 331.9 | 354.9 | 14.08 | 2.69 | 0.14 | 9.61e+04 |
| fs, 125 C | 298.2 | 422.9 | 14.96 | 2.78 | 0.14 | 1.48e+03 |

Single devices of W/L = 1 um / 0.13 um: on current at |Vgs| = |Vds| = 0.8 V, off current at Vgs = 0, and the capacitance of a 1 um drain with gate, source and body at ground.

| corner | nfet on (uA) | pfet on (uA) | nfet off (pA/um) | pfet off (pA/um) | drain C (fF/um) |
|---|---|---|---|---|---|
| tt, -40 C | 78.9 | 49.7 | 0.428 | 0.822 | 1.010 |
| tt, 27 C | 91.5 | 52.8 | 19.1 | 31.7 | 1.020 |
| tt, 125 C | 102.6 | 61.0 | 1.21e+03 | 1.95e+03 | 1.049 |
| ss, -40 C | 54.3 | 32.4 | 0.0332 | 0.0728 | 1.027 |
| ss, 27 C | 63.6 | 35.0 | 0.958 | 1.93 | 1.040 |
| ss, 125 C | 73.8 | 42.0 | 144 | 309 | 1.072 |
| ff, -40 C | 114.8 | 72.8 | 4.01 | 12.6 | 0.993 |
| ff, 27 C | 128.7 | 76.6 | 128 | 316 | 1.002 |
| ff, 125 C | 137.3 | 86.3 | 5.1e+03 | 1.05e+04 | 1.028 |
| sf, -40 C | 65.7 | 60.4 | 0.1 | 3.2 | 1.018 |
| sf, 27 C | 76.6 | 63.8 | 4.5 | 103 | 1.030 |
| sf, 125 C | 87.4 | 72.6 | 432 | 4.57e+03 | 1.061 |
| fs, -40 C | 95.7 | 40.5 | 1.3 | 0.211 | 1.001 |
| fs, 27 C | 109.0 | 43.3 | 49.9 | 8.06 | 1.011 |
| fs, 125 C | 119.1 | 50.8 | 2.5e+03 | 755 | 1.039 |

The ten best of the 84 candidates, with the read stack at its minimum width. The chosen candidate (pu330_pd300_ax800) gave 293.1 mV of hold SNM and 237.3 mV of write margin at their worst corners.

| PU L (um) | PD W (um) | AX W (um) | hold SNM (mV) | write margin (mV) | score | core W*L (um2) |
|---|---|---|---|---|---|---|
| 0.33 | 0.30 | 0.80 | 293.1 (ff, 125 C) | 237.3 (ss, -40 C) | 1.931 | 0.385 |
| 0.33 | 0.15 | 0.80 | 290.6 (ff, 125 C) | 238.1 (ss, -40 C) | 1.906 | 0.346 |
| 0.39 | 0.30 | 0.80 | 290.2 (ff, 125 C) | 241.3 (ss, -40 C) | 1.902 | 0.403 |
| 0.26 | 0.15 | 0.80 | 294.8 (ff, 125 C) | 230.1 (sf, -40 C) | 1.876 | 0.325 |
| 0.26 | 0.30 | 0.80 | 297.0 (ff, 125 C) | 230.1 (sf, -40 C) | 1.876 | 0.364 |
| 0.39 | 0.15 | 0.80 | 287.5 (ff, 125 C) | 242.1 (ss, -40 C) | 1.875 | 0.364 |
| 0.46 | 0.30 | 0.80 | 287.0 (ff, 125 C) | 246.1 (ss, -40 C) | 1.870 | 0.424 |
| 0.33 | 0.45 | 0.80 | 285.2 (ff, 125 C) | 234.1 (ss, -40 C) | 1.852 | 0.424 |
| 0.52 | 0.30 | 0.60 | 284.6 (ff, 125 C) | 230.9 (ss, -40 C) | 1.846 | 0.390 |
| 0.52 | 0.30 | 0.80 | 284.6 (ff, 125 C) | 249.3 (ss, -40 C) | 1.846 | 0.442 |

Widths of RDG and RDA tried at the slowest corner, against the 2.5 ns target:

| W (um) | corner | access estimate (ns) | meets |
|---|---|---|---|
| 0.15 | ss, -40 C | 0.37 | yes |
| 0.16 | ss, -40 C | 0.43 | yes |
| 0.17 | ss, -40 C | 0.47 | yes |
| 0.19 | ss, -40 C | 0.54 | yes |
| 0.20 | ss, -40 C | 0.56 | yes |
| 0.21 | ss, -40 C | 0.58 | yes |
| 0.23 | ss, -40 C | 0.60 | yes |
| 0.32 | ss, -40 C | 0.62 | yes |
| 0.42 | ss, -40 C | 0.60 | yes |
| 0.51 | ss, -40 C | 0.57 | yes |
| 0.61 | ss, -40 C | 0.55 | yes |
| 0.70 | ss, -40 C | 0.53 | yes |
| 0.80 | ss, -40 C | 0.52 | yes |
