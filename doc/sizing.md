# Bitcell sizing

The sizes of the 8T bitcell, its precharge pfet and the design's timing rules are set by
frieze_tile/sizing.py from simulations at every corner of the specification, at the
specification's supply. DC figures come from the schematic of sram8t_tile. Every figure in
time comes from a netlist that `signoff extract` made from a layout built with the candidate
sizes, so that the wiring, the junctions of every drain on RBL and the precharge drain are
counted. The choice depends only on the locked limits file and the timing rules, so the same
command gives the same sizes.

## Timing rules

The rules are fixed per kit in frieze_tile/sizing.py and written to the designs file, from
which the benches, the models and the documents read them. Every input ramps linearly from
rail to rail in the edge time, and times are taken where signals cross half the supply. A read
ends with the sample of RBL, at the latest the read access limit after RWL rises. The sizes
meet the rules with margin: the write settle on the extracted tile within 80% of
the write-to-read time and the precharge on the extracted column within 80% of the
least PRE_N low time, at every corner.

## Precharge and read stack

The precharge pfet and the read stack are sized on sram8t_col16. The precharge time is that of
the precharge bench: every row is written with Q = 0 through the ports, RBL is held at 0 V
through its port, and PRE_N falls with the design's edge. The read time is the integral of
C dV / I from the supply to the 50 mV criterion, with I(V) from a DC sweep of RBL with RWL of
row 0 (the row farthest from the precharge) at the supply and the other rows storing 1, and
C(V) from small-signal analyses of RBL at the same bias, so that the wire, all 18 read-stack
drains on RBL and the precharge drain are in it. The read stack aims at 4 ns at its
slowest corner, below the 5 ns read access limit, because the access testbench adds the RWL
edge and the other neighbour pattern.

Each option is first simulated at its largest size at every corner, then the slowest corner
is searched in batches, and the size found is checked at every corner again. The precharge is
sized with the present read stack and the read stack with the precharge found, in turn until
neither moves. On sky130A the precharge pfet is the kit's low-threshold pfet: at the cold
corner with the slow pfet, the standard pfet at 0.9 V could not restore RBL within 5 ns at any
width, because its own drain capacitance grows with it.

## 6T core

Every candidate of a small grid of sizes is simulated at every corner. Hold SNM is the smaller
lobe of the hold butterfly (the hold testbench's own deck), and write margin is the worse of
writing 0 and 1 from a DC sweep of WWL (the second method of the write testbench). The relative
margin of a row is its worst-corner value less the limit, over the limit. A candidate must also
hold both values at 90% of the DRV limit, both lobes of its butterfly open, at the corners of
the DRV row. Candidates that do and keep a relative margin of 0.5 on both rows are taken in
order of bitcell area, the outline of the bitcell drawn with their sizes. Their write settle is simulated on their own extracted
tile, and the first candidate that settles in time at every corner is chosen. Candidates
within 1% of the same area are ties, and the one with the larger margin is tried first.
The precharge and read stack are then sized again for the chosen core.

| kit | PU W (um) | PU L (um) | PD W (um) | AX W (um) | RDG and RDA W (um) | PRE fingers of W (um) |
|---|---|---|---|---|---|---|
| sky130A | 0.63, 0.84, 1.05 | 0.15, 0.20 | 0.42, 0.84, 1.26 | 1.20, 1.50, 1.73 | 1.00 to 2.50 | 1, 2, 3, 4, 5, 6 of 0.42, 0.52, 0.60 |
| ihp-sg13g2 | 0.15 | 0.13, 0.20, 0.26, 0.33, 0.39 | 0.15, 0.30, 0.45 | 0.30, 0.40, 0.60, 0.80 | 0.15 to 0.80 | 1, 2, 3, 4, 5, 6 of 0.15, 0.30, 0.45 |

Every size lies on the kit's sizing grid, and every length not listed is the minimum of its
device. The read stack widths are walked in steps of 10 nm.

## sky130A

| run | command | date | jobs | ngspice runs | wall time |
|---|---|---|---|---|---|
| sizing-sky130A-2026-12-25 | `python -m frieze_tile.sizing --kit sky130A --jobs 6 --out build/sizing --designs build/sizing/designs --report build/sizing/sizing-sky130A.md` | 2026-12-25 | 6 | 3532 | 66.4 min |

Every figure in this section is from run sizing-sky130A-2026-12-25. The chosen sizes and the timing rules are written to the kit's designs file.

| rule | value (ns) | meaning |
|---|---|---|
| edge_ns | 0.2 | time of every input edge, rail to rail |
| write_pulse_ns | 2 | WWL pulse width |
| write_to_read_ns | 25 | least time from WWL falling to RWL rising on the same row |
| precharge_min_ns | 4 | least PRE_N low time |
| read_end_max_ns | 50 | longest time from PRE_N release to the end of a read |

| device | W (um) | L (um) | note |
|---|---|---|---|
| PU | 1.05 | 0.15 |  |
| PD | 0.84 | 0.15 |  |
| AX | 1.73 | 0.15 |  |
| RDG | 1.76 | 0.15 |  |
| RDA | 1.76 | 0.15 |  |
| PRE | 0.60 | 0.35 | 3 fingers, sky130_fd_pr__pfet_01v8_lvt |

The bitcell of the chosen core measures 5.53 um by 4.215 um (23.31 um2) with the read stack of the first column stage. A PRE finger width is that of one finger of the precharge pfet.

The worst corner of each figure of the final sizes:

| figure | worst | corner | target | netlist |
|---|---|---|---|---|
| hold SNM | 254.1 mV | fs, 125 C | 100 mV or more | schematic |
| write margin | 150.0 mV | fs, 125 C | 80 mV or more | schematic |
| read current ratio | 1.55e+04 | ff, 125 C | 100 or more | schematic |
| DRV | 0.333 V | fs, 27 C | 0.4 V or less | schematic |
| write settle | 18.95 ns | sf, -40 C | 25 ns or less | extracted tile |
| precharge | 3.14 ns | sf, -40 C | 4 ns or less | extracted column |
| read, C dV / I | 3.98 ns | fs, -40 C | 4 ns or less | extracted column |

Figures of the final sizes at every corner, at 0.9 V. Hold SNM, write margin, the read current ratio and DRV (at the corners of its row, bisected to 5 mV) are DC figures of the schematic. The write settle is the time from WWL falling until both storage nodes are within 10% of their rails, worse of writing 0 and 1, on the extracted sram8t_tile with the design's write pulse and edge. The precharge time runs from PRE_N falling with RBL at 0 V until RBL is within 10 mV of the supply, and the read time is the integral of C dV / I from the supply down to 50 mV, with I the DC current into RBL with RWL of row 0 at the supply and C the small-signal capacitance of RBL, both on the extracted sram8t_col16. RBL C and the read current are taken at the supply.

| corner | hold SNM (mV) | write margin (mV) | DRV (V) | write settle (ns) | precharge (ns) | read C dV / I (ns) | RBL C (fF) | read current (uA) | read current ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 384.4 | 253.4 |  | 1.64 | 1.88 | 1.90 | 39.1 | 22.77 | 1.67e+06 |
| tt, 27 C | 364.3 | 224.6 | 0.178 | 0.00 | 1.74 | 1.53 | 39.0 | 28.45 | 1.54e+06 |
| tt, 125 C | 318.8 | 208.4 |  | 0.00 | 1.62 | 1.35 | 39.9 | 33.39 | 3.8e+04 |
| ss, -40 C | 390.4 | 251.6 |  | 6.29 | 3.06 | 3.17 | 41.2 | 14.27 | 1.05e+06 |
| ss, 27 C | 372.3 | 220.1 | 0.164 | 0.11 | 2.53 | 2.26 | 40.9 | 19.92 | 1.37e+06 |
| ss, 125 C | 334.3 | 202.1 |  | 0.00 | 2.16 | 1.81 | 41.4 | 25.62 | 9.22e+04 |
| ff, -40 C | 373.3 | 254.3 |  | 0.27 | 1.31 | 1.19 | 36.9 | 34.73 | 2.53e+06 |
| ff, 27 C | 349.4 | 230.9 | 0.192 | 0.00 | 1.28 | 1.06 | 36.9 | 39.54 | 1.04e+06 |
| ff, 125 C | 294.8 | 217.5 |  | 0.00 | 1.25 | 1.04 | 37.7 | 42.76 | 1.55e+04 |
| sf, -40 C | 347.0 | 356.9 |  | 18.95 | 3.14 | 1.12 | 38.7 | 38.16 | 2.78e+06 |
| sf, 27 C | 363.9 | 314.6 | 0.075 | 0.50 | 2.36 | 0.93 | 35.9 | 43.11 | 1.37e+06 |
| sf, 125 C | 359.7 | 276.8 |  | 0.00 | 1.90 | 0.88 | 36.0 | 46.94 | 2.02e+04 |
| fs, -40 C | 330.2 | 162.5 |  | 0.00 | 1.50 | 3.98 | 41.7 | 11.75 | 8.6e+05 |
| fs, 27 C | 303.6 | 152.6 | 0.333 | 0.00 | 1.50 | 2.80 | 42.2 | 17.06 | 1.14e+06 |
| fs, 125 C | 254.1 | 150.0 |  | 0.00 | 1.50 | 2.42 | 43.8 | 22.31 | 6.61e+04 |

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

Core candidates of the 54 in the grid: those whose write settle was simulated first, then the others by area. Area is the bitcell outline with the read stack and precharge of the first column stage. Settle is the worst corner on the candidate's own extracted tile, against 20 ns.

| PU W (um) | PU L (um) | PD W (um) | AX W (um) | bitcell (um2) | hold SNM (mV) | write margin (mV) | score | holds at 0.36 V | settle (ns) |  |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.63 | 0.15 | 0.84 | 1.73 | 21.57 | 262.4 (fs, 125 C) | 160.7 (fs, -40 C) | 1.009 | yes | 27.13 |  |
| 0.63 | 0.15 | 1.26 | 1.73 | 21.57 | 282.5 (fs, 125 C) | 154.4 (fs, -40 C) | 0.930 | yes | 30.99 |  |
| 0.63 | 0.15 | 0.84 | 1.50 | 21.57 | 262.4 (fs, 125 C) | 149.9 (fs, -40 C) | 0.874 | yes | 27.35 |  |
| 0.63 | 0.15 | 1.26 | 1.50 | 21.57 | 282.5 (fs, 125 C) | 143.6 (fs, -40 C) | 0.795 | yes | 31.33 |  |
| 0.63 | 0.15 | 0.84 | 1.20 | 21.57 | 262.4 (fs, 125 C) | 128.3 (fs, 27 C) | 0.604 | yes | 27.97 |  |
| 0.63 | 0.15 | 1.26 | 1.20 | 21.57 | 282.5 (fs, 125 C) | 120.3 (fs, 125 C) | 0.503 | yes | 32.18 |  |
| 0.63 | 0.20 | 0.42 | 1.73 | 21.96 | 277.1 (fs, 125 C) | 220.1 (fs, 27 C) | 1.751 | yes | not reached |  |
| 0.63 | 0.20 | 0.42 | 1.50 | 21.96 | 277.1 (fs, 125 C) | 208.4 (fs, 27 C) | 1.605 | yes | not reached |  |
| 0.63 | 0.20 | 0.84 | 1.73 | 21.96 | 316.5 (sf, -40 C) | 203.9 (fs, 27 C) | 1.549 | yes | not reached |  |
| 0.63 | 0.20 | 1.26 | 1.73 | 21.96 | 312.6 (sf, -40 C) | 197.6 (fs, 27 C) | 1.470 | yes | not reached |  |
| 0.63 | 0.20 | 0.84 | 1.50 | 21.96 | 316.5 (sf, -40 C) | 191.3 (fs, 27 C) | 1.391 | yes | not reached |  |
| 0.63 | 0.20 | 1.26 | 1.50 | 21.96 | 312.6 (sf, -40 C) | 184.1 (fs, 125 C) | 1.302 | yes | not reached |  |
| 0.63 | 0.20 | 0.42 | 1.20 | 21.96 | 277.1 (fs, 125 C) | 181.4 (fs, 125 C) | 1.268 | yes | not reached |  |
| 0.63 | 0.20 | 0.84 | 1.20 | 21.96 | 316.5 (sf, -40 C) | 164.3 (fs, 125 C) | 1.054 | yes | not reached |  |
| 0.63 | 0.20 | 1.26 | 1.20 | 21.96 | 312.6 (sf, -40 C) | 156.2 (fs, 125 C) | 0.953 | yes | not reached |  |
| 0.84 | 0.15 | 0.84 | 1.73 | 22.15 | 256.7 (fs, 125 C) | 158.0 (fs, 27 C) | 0.975 | yes | 20.82 |  |
| 0.84 | 0.15 | 1.26 | 1.73 | 22.15 | 276.4 (fs, 125 C) | 149.9 (fs, 27 C) | 0.874 | yes | 23.71 |  |
| 0.84 | 0.15 | 0.84 | 1.50 | 22.15 | 256.7 (fs, 125 C) | 144.5 (fs, 27 C) | 0.806 | yes | 21.00 |  |
| 0.84 | 0.15 | 1.26 | 1.50 | 22.15 | 276.4 (fs, 125 C) | 134.7 (fs, 125 C) | 0.683 | yes | 23.97 |  |
| 0.84 | 0.20 | 0.42 | 1.73 | 22.55 | 280.0 (fs, 125 C) | 211.1 (fs, 125 C) | 1.639 | yes | 87.44 |  |
| 0.84 | 0.20 | 0.42 | 1.50 | 22.55 | 280.0 (fs, 125 C) | 195.8 (fs, 125 C) | 1.448 | yes | 87.76 |  |
| 0.84 | 0.20 | 0.84 | 1.73 | 22.55 | 319.2 (sf, -40 C) | 194.0 (fs, 125 C) | 1.425 | yes | 98.44 |  |
| 0.84 | 0.20 | 1.26 | 1.73 | 22.55 | 315.3 (sf, -40 C) | 185.9 (fs, 125 C) | 1.324 | yes | 111.31 |  |
| 0.84 | 0.20 | 0.84 | 1.50 | 22.55 | 319.2 (sf, -40 C) | 178.7 (fs, 125 C) | 1.234 | yes | 99.28 |  |
| 0.84 | 0.20 | 1.26 | 1.50 | 22.55 | 315.3 (sf, -40 C) | 169.7 (fs, 125 C) | 1.122 | yes | 112.57 |  |
| 0.84 | 0.20 | 0.42 | 1.20 | 22.55 | 280.0 (fs, 125 C) | 168.8 (fs, 125 C) | 1.110 | yes | 89.10 |  |
| 0.84 | 0.20 | 0.84 | 1.20 | 22.55 | 319.2 (sf, -40 C) | 150.8 (fs, 125 C) | 0.885 | yes | 101.59 |  |
| 0.84 | 0.20 | 1.26 | 1.20 | 22.55 | 315.3 (sf, -40 C) | 141.8 (fs, 125 C) | 0.773 | yes | 115.69 |  |
| 1.05 | 0.15 | 0.84 | 1.73 | 23.31 | 254.1 (fs, 125 C) | 150.0 (fs, 125 C) | 0.874 | yes | 18.85 | chosen |
| 1.05 | 0.15 | 1.26 | 1.73 | 23.31 | 273.6 (fs, 125 C) | 140.9 (fs, 125 C) | 0.762 | yes | 21.40 |  |
| 1.05 | 0.15 | 0.84 | 1.50 | 23.31 | 254.1 (fs, 125 C) | 132.9 (fs, 125 C) | 0.661 | yes | 19.03 |  |
| 1.05 | 0.15 | 1.26 | 1.50 | 23.31 | 273.6 (fs, 125 C) | 123.8 (fs, 125 C) | 0.548 | yes | 21.64 |  |

Precharge pfets tried on their own extracted column, against 3.2 ns, for the present core and for the chosen one (the last round of each):

| core | fingers x W (um) | total W (um) | corner | precharge (ns) | meets |
|---|---|---|---|---|---|
| present core | 1 x 0.52 | 0.52 | sf, -40 C | 10.24 | no |
| present core | 2 x 0.52 | 1.04 | sf, -40 C | 5.21 | no |
| present core | 3 x 0.42 | 1.26 | sf, -40 C | 4.51 | no |
| present core | 3 x 0.52 | 1.56 | sf, -40 C | 3.57 | no |
| present core | 3 x 0.60 | 1.80 | sf, -40 C | 3.07 | yes |
| present core | 4 x 0.42 | 1.68 | sf, -40 C | 3.43 | no |
| present core | 5 x 0.42 | 2.10 | sf, -40 C | 2.81 | yes |
| present core | 5 x 0.52 | 2.60 | sf, -40 C | 2.23 | yes |
| present core | 6 x 0.60 | 3.60 | sf, -40 C | 1.64 | yes |
| chosen core | 1 x 0.52 | 0.52 | sf, -40 C | 10.52 | no |
| chosen core | 2 x 0.52 | 1.04 | sf, -40 C | 5.35 | no |
| chosen core | 3 x 0.42 | 1.26 | sf, -40 C | 4.62 | no |
| chosen core | 3 x 0.52 | 1.56 | sf, -40 C | 3.66 | no |
| chosen core | 3 x 0.60 | 1.80 | sf, -40 C | 3.14 | yes |
| chosen core | 4 x 0.42 | 1.68 | sf, -40 C | 3.52 | no |
| chosen core | 5 x 0.42 | 2.10 | sf, -40 C | 2.88 | yes |
| chosen core | 5 x 0.52 | 2.60 | sf, -40 C | 2.29 | yes |
| chosen core | 6 x 0.60 | 3.60 | sf, -40 C | 1.67 | yes |

Widths of RDG and RDA tried on their own extracted column, against 4 ns:

| core | W (um) | corner | read C dV / I (ns) | meets |
|---|---|---|---|---|
| present core | 1.20 | fs, -40 C | 5.75 | no |
| present core | 1.42 | fs, -40 C | 4.77 | no |
| present core | 1.63 | fs, -40 C | 4.15 | no |
| present core | 1.66 | fs, -40 C | 4.15 | no |
| present core | 1.69 | fs, -40 C | 4.08 | no |
| present core | 1.72 | fs, -40 C | 4.01 | no |
| present core | 1.73 | fs, -40 C | 3.99 | yes |
| present core | 1.74 | fs, -40 C | 3.97 | yes |
| present core | 1.75 | fs, -40 C | 3.95 | yes |
| present core | 1.78 | fs, -40 C | 3.90 | yes |
| present core | 1.81 | fs, -40 C | 3.84 | yes |
| present core | 1.85 | fs, -40 C | 3.77 | yes |
| present core | 2.06 | fs, -40 C | 3.52 | yes |
| present core | 2.28 | fs, -40 C | 3.28 | yes |
| present core | 2.50 | fs, -40 C | 3.13 | yes |
| chosen core | 1.20 | fs, -40 C | 6.01 | no |
| chosen core | 1.42 | fs, -40 C | 4.91 | no |
| chosen core | 1.63 | fs, -40 C | 4.22 | no |
| chosen core | 1.66 | fs, -40 C | 4.21 | no |
| chosen core | 1.69 | fs, -40 C | 4.14 | no |
| chosen core | 1.72 | fs, -40 C | 4.07 | no |
| chosen core | 1.75 | fs, -40 C | 4.00 | no |
| chosen core | 1.76 | fs, -40 C | 3.98 | yes |
| chosen core | 1.77 | fs, -40 C | 3.96 | yes |
| chosen core | 1.78 | fs, -40 C | 3.94 | yes |
| chosen core | 1.81 | fs, -40 C | 3.89 | yes |
| chosen core | 1.85 | fs, -40 C | 3.82 | yes |
| chosen core | 2.06 | fs, -40 C | 3.56 | yes |
| chosen core | 2.28 | fs, -40 C | 3.31 | yes |
| chosen core | 2.50 | fs, -40 C | 3.16 | yes |

## ihp-sg13g2

| run | command | date | jobs | ngspice runs | wall time |
|---|---|---|---|---|---|
| sizing-ihp-sg13g2-2026-12-25 | `python -m frieze_tile.sizing --kit ihp-sg13g2 --jobs 2 --out build/sizing --designs build/sizing/designs --report build/sizing/sizing-ihp.md` | 2026-12-25 | 2 | 3360 | 26.2 min |

Every figure in this section is from run sizing-ihp-sg13g2-2026-12-25. The chosen sizes and the timing rules are written to the kit's designs file.

| rule | value (ns) | meaning |
|---|---|---|
| edge_ns | 0.2 | time of every input edge, rail to rail |
| write_pulse_ns | 2 | WWL pulse width |
| write_to_read_ns | 2 | least time from WWL falling to RWL rising on the same row |
| precharge_min_ns | 2 | least PRE_N low time |
| read_end_max_ns | 50 | longest time from PRE_N release to the end of a read |

| device | W (um) | L (um) | note |
|---|---|---|---|
| PU | 0.15 | 0.13 |  |
| PD | 0.15 | 0.13 |  |
| AX | 0.80 | 0.13 |  |
| RDG | 0.15 | 0.13 |  |
| RDA | 0.15 | 0.13 |  |
| PRE | 0.15 | 0.13 | 2 fingers, sg13_lv_pmos |

The bitcell of the chosen core measures 6.67 um by 3.28 um (21.88 um2) with the read stack of the first column stage. A PRE finger width is that of one finger of the precharge pfet.

The worst corner of each figure of the final sizes:

| figure | worst | corner | target | netlist |
|---|---|---|---|---|
| hold SNM | 302.9 mV | ff, 125 C | 100 mV or more | schematic |
| write margin | 194.1 mV | sf, -40 C | 80 mV or more | schematic |
| read current ratio | 677 | ff, 125 C | 100 or more | schematic |
| DRV | 0.142 V | fs, 27 C | 0.4 V or less | schematic |
| write settle | 0.16 ns | ss, 125 C | 2 ns or less | extracted tile |
| precharge | 1.35 ns | ss, -40 C | 2 ns or less | extracted column |
| read, C dV / I | 2.23 ns | ss, -40 C | 4 ns or less | extracted column |

Figures of the final sizes at every corner, at 0.8 V. Hold SNM, write margin, the read current ratio and DRV (at the corners of its row, bisected to 5 mV) are DC figures of the schematic. The write settle is the time from WWL falling until both storage nodes are within 10% of their rails, worse of writing 0 and 1, on the extracted sram8t_tile with the design's write pulse and edge. The precharge time runs from PRE_N falling with RBL at 0 V until RBL is within 10 mV of the supply, and the read time is the integral of C dV / I from the supply down to 50 mV, with I the DC current into RBL with RWL of row 0 at the supply and C the small-signal capacitance of RBL, both on the extracted sram8t_col16. RBL C and the read current are taken at the supply.

| corner | hold SNM (mV) | write margin (mV) | DRV (V) | write settle (ns) | precharge (ns) | read C dV / I (ns) | RBL C (fF) | read current (uA) | read current ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 361.7 | 234.9 |  | 0.11 | 0.77 | 1.25 | 13.4 | 10.18 | 1.36e+07 |
| tt, 27 C | 350.9 | 270.9 | 0.072 | 0.11 | 0.81 | 1.15 | 13.5 | 11.23 | 2.74e+05 |
| tt, 125 C | 326.8 | 322.9 |  | 0.12 | 0.82 | 1.08 | 13.4 | 12.40 | 3.24e+03 |
| ss, -40 C | 363.9 | 222.0 |  | 0.15 | 1.35 | 2.23 | 13.6 | 5.57 | 6.6e+07 |
| ss, 27 C | 357.0 | 254.9 | 0.075 | 0.16 | 1.34 | 1.96 | 13.6 | 6.46 | 4.98e+06 |
| ss, 125 C | 342.7 | 303.7 |  | 0.16 | 1.26 | 1.70 | 13.7 | 7.74 | 2.59e+04 |
| ff, -40 C | 349.7 | 250.1 |  | 0.00 | 0.51 | 0.79 | 13.3 | 16.51 | 1.33e+06 |
| ff, 27 C | 333.0 | 286.1 | 0.060 | 0.00 | 0.54 | 0.77 | 13.3 | 17.31 | 3.38e+04 |
| ff, 125 C | 302.9 | 339.7 |  | 0.10 | 0.57 | 0.78 | 13.1 | 17.82 | 677 |
| sf, -40 C | 345.3 | 194.1 |  | 0.00 | 0.63 | 1.64 | 13.5 | 7.65 | 3.89e+07 |
| sf, 27 C | 338.3 | 227.7 | 0.102 | 0.10 | 0.67 | 1.48 | 13.5 | 8.64 | 1.15e+06 |
| sf, 125 C | 320.9 | 278.1 |  | 0.11 | 0.69 | 1.34 | 13.6 | 9.90 | 8.97e+03 |
| fs, -40 C | 332.1 | 278.9 |  | 0.13 | 0.99 | 0.98 | 13.4 | 13.11 | 4.54e+06 |
| fs, 27 C | 326.8 | 314.9 | 0.142 | 0.13 | 1.01 | 0.93 | 13.4 | 14.08 | 9.61e+04 |
| fs, 125 C | 308.7 | 366.9 |  | 0.14 | 1.00 | 0.91 | 13.2 | 14.96 | 1.48e+03 |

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

Core candidates of the 60 in the grid: those whose write settle was simulated first, then the others by area. Area is the bitcell outline with the read stack and precharge of the first column stage. Settle is the worst corner on the candidate's own extracted tile, against 1.6 ns.

| PU W (um) | PU L (um) | PD W (um) | AX W (um) | bitcell (um2) | hold SNM (mV) | write margin (mV) | score | holds at 0.36 V | settle (ns) |  |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | 0.15 | 0.60 | 21.74 | 302.9 (ff, 125 C) | 170.1 (sf, -40 C) | 1.126 | yes | 0.15 |  |
| 0.15 | 0.13 | 0.30 | 0.60 | 21.74 | 303.7 (ff, 125 C) | 169.3 (sf, -40 C) | 1.116 | yes | 0.15 |  |
| 0.15 | 0.13 | 0.45 | 0.60 | 21.74 | 299.5 (fs, 125 C) | 164.5 (sf, -40 C) | 1.056 | yes | 0.16 |  |
| 0.15 | 0.13 | 0.15 | 0.40 | 21.74 | 302.9 (ff, 125 C) | 134.1 (sf, -40 C) | 0.676 | yes | 0.15 |  |
| 0.15 | 0.13 | 0.30 | 0.40 | 21.74 | 303.7 (ff, 125 C) | 133.3 (sf, -40 C) | 0.666 | yes | 0.15 |  |
| 0.15 | 0.13 | 0.45 | 0.40 | 21.74 | 299.5 (fs, 125 C) | 126.9 (sf, -40 C) | 0.586 | yes | 0.15 |  |
| 0.15 | 0.13 | 0.15 | 0.80 | 21.88 | 302.9 (ff, 125 C) | 194.1 (sf, -40 C) | 1.426 | yes | 0.16 | chosen |
| 0.15 | 0.13 | 0.30 | 0.80 | 21.88 | 303.6 (ff, 125 C) | 194.1 (sf, -40 C) | 1.426 | yes | 0.16 |  |
| 0.15 | 0.13 | 0.45 | 0.80 | 21.88 | 299.5 (fs, 125 C) | 189.3 (sf, -40 C) | 1.366 | yes | 0.16 |  |
| 0.15 | 0.13 | 0.15 | 0.30 | 21.74 | 302.9 (ff, 125 C) | 110.1 (sf, -40 C) | 0.376 | yes |  |  |
| 0.15 | 0.13 | 0.30 | 0.30 | 21.74 | 303.7 (ff, 125 C) | 109.3 (sf, -40 C) | 0.366 | yes |  |  |
| 0.15 | 0.13 | 0.45 | 0.30 | 21.74 | 299.5 (fs, 125 C) | 102.1 (sf, -40 C) | 0.276 | yes |  |  |

Precharge pfets tried on their own extracted column, against 1.6 ns, for the present core and for the chosen one (the last round of each):

| core | fingers x W (um) | total W (um) | corner | precharge (ns) | meets |
|---|---|---|---|---|---|
| present core | 1 x 0.30 | 0.30 | ss, -40 C | 2.17 | no |
| present core | 1 x 0.45 | 0.45 | ss, -40 C | 1.42 | yes |
| present core | 2 x 0.15 | 0.30 | ss, -40 C | 1.35 | yes |
| present core | 2 x 0.30 | 0.60 | ss, -40 C | 1.14 | yes |
| present core | 4 x 0.30 | 1.20 | ss, -40 C | 0.64 | yes |
| present core | 6 x 0.45 | 2.70 | ss, -40 C | 0.34 | yes |
| chosen core | 1 x 0.30 | 0.30 | ss, -40 C | 2.17 | no |
| chosen core | 1 x 0.45 | 0.45 | ss, -40 C | 1.42 | yes |
| chosen core | 2 x 0.15 | 0.30 | ss, -40 C | 1.35 | yes |
| chosen core | 2 x 0.30 | 0.60 | ss, -40 C | 1.14 | yes |
| chosen core | 4 x 0.30 | 1.20 | ss, -40 C | 0.64 | yes |
| chosen core | 6 x 0.45 | 2.70 | ss, -40 C | 0.34 | yes |

Widths of RDG and RDA tried on their own extracted column, against 4 ns:

| core | W (um) | corner | read C dV / I (ns) | meets |
|---|---|---|---|---|
| present core | 0.15 | ss, -40 C | 2.23 | yes |
| present core | 0.16 | ss, -40 C | 2.47 | yes |
| present core | 0.18 | ss, -40 C | 2.68 | yes |
| present core | 0.21 | ss, -40 C | 2.68 | yes |
| present core | 0.28 | ss, -40 C | 2.32 | yes |
| present core | 0.36 | ss, -40 C | 1.93 | yes |
| present core | 0.58 | ss, -40 C | 1.34 | yes |
| present core | 0.80 | ss, -40 C | 1.08 | yes |
| chosen core | 0.15 | ss, -40 C | 2.23 | yes |
| chosen core | 0.16 | ss, -40 C | 2.47 | yes |
| chosen core | 0.18 | ss, -40 C | 2.68 | yes |
| chosen core | 0.21 | ss, -40 C | 2.68 | yes |
| chosen core | 0.28 | ss, -40 C | 2.32 | yes |
| chosen core | 0.36 | ss, -40 C | 1.93 | yes |
| chosen core | 0.58 | ss, -40 C | 1.34 | yes |
| chosen core | 0.80 | ss, -40 C | 1.08 | yes |
