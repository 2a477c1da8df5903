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

Mismatch is part of the choice. A read stack that meets 4 ns at every corner is also
simulated at its slowest corner with the kit's mismatch models at the fixed seeds 1 to 40,
the seeds of the crossings study. The mean plus 4 standard deviations of its read time
must stay within 4.5 ns, and so must its slowest seed, because a time that goes as
the inverse of a current falling steeply with a threshold has a long tail. Four standard
deviations are asked of the read, because a 32x32 macro holds 1024 read stacks and three cover
only about one in 740. Where the draw misses, the width is searched upwards in steps of
50 nm with the draw as the test. This is done at every length of the search, and the
length whose passing width gives RDG the least gate area is chosen, because the gate of RDG
loads QB and slows the write settle. The report gives the mean plus three standard deviations
of every draw as well.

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
tile. A candidate that settles in time at every corner is then drawn over the same seeds at its
slowest corner, and the first whose mean plus 3 standard deviations and slowest seed stay
within the write-to-read time is chosen. Candidates within 1% of the same area are ties, and the one
with the larger margin is tried first.
The precharge and read stack are then sized again for the chosen core. Where the read stack
moves, the core is chosen again with it, because the gate of RDG loads QB, until neither
moves.

| kit | PU W (um) | PU L (um) | PD W (um) | AX W (um) | RDG and RDA W (um) | RDG and RDA L (um) | PRE fingers of W (um) |
|---|---|---|---|---|---|---|---|
| sky130A | 1.05, 2.10, 2.60 | 0.15 | 0.42, 0.63, 0.84 | 2.30 | 1.50 to 2.50 | 0.30 | 1, 2, 3, 4, 5, 6 of 0.42, 0.52, 0.60 |
| ihp-sg13g2 | 0.15 | 0.13, 0.20, 0.26, 0.33, 0.39 | 0.15, 0.30, 0.45 | 0.30, 0.40, 0.60, 0.80 | 0.15 to 0.80 | 0.13 | 1, 2, 3, 4, 5, 6 of 0.15, 0.30, 0.45 |

Every size lies on the kit's sizing grid, and every length not listed is the minimum of its
device. The read stack widths are walked in steps of 10 nm.

## sky130A

| run | command | date | jobs | ngspice runs | wall time |
|---|---|---|---|---|---|
| sizing-sky130A-mismatch-2 | `python -m frieze_tile.sizing --kit sky130A --jobs 6 --out build/sizing2 --designs build/sizing2/designs --report build/sizing2/sizing.md --run mismatch-2` | 2026-12-25 | 6 | 2328 | 79.6 min |

Every figure in this section is from run sizing-sky130A-mismatch-2. The chosen sizes and the timing rules are written to the kit's designs file.

| rule | value (ns) | meaning |
|---|---|---|
| edge_ns | 0.2 | time of every input edge, rail to rail |
| write_pulse_ns | 2 | WWL pulse width |
| write_to_read_ns | 25 | least time from WWL falling to RWL rising on the same row |
| precharge_min_ns | 4 | least PRE_N low time |
| read_end_max_ns | 50 | longest time from PRE_N release to the end of a read |

| device | W (um) | L (um) | note |
|---|---|---|---|
| PU | 2.60 | 0.15 |  |
| PD | 0.63 | 0.15 |  |
| AX | 2.30 | 0.15 |  |
| RDG | 1.93 | 0.30 |  |
| RDA | 1.93 | 0.30 |  |
| PRE | 0.60 | 0.35 | 4 fingers, sky130_fd_pr__pfet_01v8_lvt |

The bitcell of the chosen core measures 5.83 um by 6.335 um (36.93 um2) with the final read stack. A PRE finger width is that of one finger of the precharge pfet.

The worst corner of each figure of the final sizes:

| figure | worst | corner | target | netlist |
|---|---|---|---|---|
| hold SNM | 231.1 mV | fs, 125 C | 100 mV or more | schematic |
| write margin | 139.2 mV | fs, 125 C | 80 mV or more | schematic |
| read current ratio | 3.58e+04 | sf, 125 C | 100 or more | schematic |
| DRV | 0.350 V | fs, 27 C | 0.4 V or less | schematic |
| write settle | 14.16 ns | sf, -40 C | 25 ns or less | extracted tile |
| precharge | 2.71 ns | sf, -40 C | 4 ns or less | extracted column |
| read, C dV / I | 3.69 ns | fs, -40 C | 4 ns or less | extracted column |
| read, C dV / I, mean + 3 sigma of 40 seeds | 4.20 ns | fs, -40 C |  | extracted column |
| read, C dV / I, mean + 4 sigma of 40 seeds | 4.36 ns | fs, -40 C | 4.5 ns or less | extracted column |
| read, C dV / I, slowest of 40 seeds | 4.05 ns (seed 17) | fs, -40 C | 4.5 ns or less | extracted column |
| write settle, mean + 3 sigma of 40 seeds | 23.73 ns | sf, -40 C | 25 ns or less | extracted tile |
| write settle, slowest of 40 seeds | 23.11 ns (seed 4) | sf, -40 C | 25 ns or less | extracted tile |

The read and the write settle of the final sizes under mismatch, at the corner where each is slowest without it, over the seeds 1 to 40 of the kit's mismatch models on the same extracted netlists. The seeds are those of the crossings study.

| figure | corner | without mismatch (ns) | mean (ns) | sigma (ns) | mean + 3 sigma (ns) | criterion (ns) | slowest seed (ns) |
|---|---|---|---|---|---|---|---|
| read, C dV / I | fs, -40 C | 3.69 | 3.72 | 0.16 | 4.20 | 4.36 (4 sigma) | 4.05 (seed 17) |
| write settle | sf, -40 C | 14.16 | 14.65 | 3.03 | 23.73 | 23.73 (3 sigma) | 23.11 (seed 4) |

Figures of the final sizes at every corner, at 0.9 V. Hold SNM, write margin, the read current ratio and DRV (at the corners of its row, bisected to 5 mV) are DC figures of the schematic. The write settle is the time from WWL falling until both storage nodes are within 10% of their rails, worse of writing 0 and 1, on the extracted sram8t_tile with the design's write pulse and edge. The precharge time runs from PRE_N falling with RBL at 0 V until RBL is within 10 mV of the supply, and the read time is the integral of C dV / I from the supply down to 50 mV, with I the DC current into RBL with RWL of row 0 at the supply and C the small-signal capacitance of RBL, both on the extracted sram8t_col16. RBL C and the read current are taken at the supply.

| corner | hold SNM (mV) | write margin (mV) | DRV (V) | write settle (ns) | precharge (ns) | read C dV / I (ns) | RBL C (fF) | read current (uA) | read current ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 377.5 | 260.6 |  | 1.37 | 1.63 | 2.35 | 44.2 | 19.02 | 1.39e+06 |
| tt, 27 C | 349.8 | 222.8 | 0.195 | 0.00 | 1.50 | 2.15 | 44.4 | 21.53 | 1.38e+06 |
| tt, 125 C | 297.7 | 191.3 |  | 0.00 | 1.40 | 2.11 | 46.0 | 23.65 | 6.05e+04 |
| ss, -40 C | 384.8 | 257.0 |  | 5.70 | 2.62 | 3.12 | 46.3 | 14.95 | 1.1e+06 |
| ss, 27 C | 359.0 | 220.1 | 0.158 | 0.00 | 2.17 | 2.75 | 46.5 | 17.54 | 1.19e+06 |
| ss, 125 C | 311.6 | 188.6 |  | 0.00 | 1.86 | 2.60 | 46.9 | 19.76 | 7.64e+04 |
| ff, -40 C | 365.2 | 261.5 |  | 0.12 | 1.14 | 1.78 | 41.8 | 23.76 | 1.74e+06 |
| ff, 27 C | 334.4 | 225.5 | 0.226 | 0.00 | 1.11 | 1.69 | 41.9 | 26.09 | 1.53e+06 |
| ff, 125 C | 275.3 | 195.9 |  | 0.00 | 1.09 | 1.80 | 42.5 | 28.04 | 4.76e+04 |
| sf, -40 C | 357.6 | 347.9 |  | 14.16 | 2.71 | 1.61 | 41.2 | 26.50 | 1.94e+06 |
| sf, 27 C | 372.0 | 302.0 | 0.078 | 0.00 | 2.04 | 1.52 | 40.8 | 28.35 | 1.48e+06 |
| sf, 125 C | 351.9 | 251.6 |  | 0.00 | 1.65 | 1.55 | 41.3 | 29.78 | 3.58e+04 |
| fs, -40 C | 314.6 | 181.4 |  | 0.00 | 1.29 | 3.69 | 47.4 | 12.83 | 9.4e+05 |
| fs, 27 C | 284.2 | 158.9 | 0.350 | 0.00 | 1.29 | 3.20 | 48.1 | 15.65 | 1.09e+06 |
| fs, 125 C | 231.1 | 139.2 |  | 0.00 | 1.29 | 3.50 | 49.7 | 18.21 | 9.72e+04 |

Single devices of W/L = 1 um / 0.15 um: on current at |Vgs| = |Vds| = 0.9 V, off current at Vgs = 0, and the capacitance of a 1 um drain with gate, source and body at ground.

| corner | nfet on (uA) | pfet on (uA) | nfet off (pA/um) | pfet off (pA/um) | drain C (fF/um) |
|---|---|---|---|---|---|
| tt, -40 C | 27.0 | 3.5 | 0.91 | 0.936 | 0.861 |
| tt, 27 C | 32.9 | 11.6 | 1 | 33.9 | 0.894 |
| tt, 125 C | 38.3 | 26.4 | 18.8 | 7.71e+03 | 0.989 |
| ss, -40 C | 15.3 | 1.2 | 0.91 | 0.911 | 0.941 |
| ss, 27 C | 21.3 | 6.5 | 0.92 | 4.58 | 0.959 |
| ss, 125 C | 28.0 | 18.7 | 4.49 | 2.05e+03 | 0.978 |
| ff, -40 C | 44.2 | 8.5 | 0.913 | 1.68 | 0.773 |
| ff, 27 C | 48.3 | 19.0 | 1.67 | 298 | 0.776 |
| ff, 125 C | 50.5 | 35.5 | 79.9 | 2.92e+04 | 0.774 |
| sf, -40 C | 47.9 | 0.7 | 0.912 | 0.911 | 0.722 |
| sf, 27 C | 52.5 | 5.4 | 1.4 | 3.29 | 0.759 |
| sf, 125 C | 56.5 | 18.3 | 63.3 | 1.76e+03 | 0.725 |
| fs, -40 C | 12.5 | 9.4 | 0.91 | 1.78 | 0.991 |
| fs, 27 C | 17.9 | 19.5 | 0.928 | 290 | 1.023 |
| fs, 125 C | 23.5 | 35.1 | 5.99 | 2.66e+04 | 1.028 |

Core candidates of the 9 in the grid: those whose write settle was simulated first, then the others by area. Area is the bitcell outline with the read stack and precharge of the final sizes. Settle is the worst corner on the candidate's own extracted tile, against 20 ns. Where it meets that, the settle at its worst corner is drawn over 40 seeds, and the mean plus 3 standard deviations and the slowest seed are given against 25 ns.

| PU W (um) | PU L (um) | PD W (um) | AX W (um) | bitcell (um2) | hold SNM (mV) | write margin (mV) | score | holds at 0.36 V | settle (ns) | settle, mean + 3 sigma and slowest seed (ns) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.05 | 0.15 | 0.63 | 2.30 | 27.90 | 240.6 (fs, 125 C) | 181.4 (fs, 27 C) | 1.268 | yes | 22.57 |  |  |
| 1.05 | 0.15 | 0.84 | 2.30 | 27.90 | 254.1 (fs, 125 C) | 176.0 (fs, 27 C) | 1.200 | yes | 23.69 |  |  |
| 2.10 | 0.15 | 0.63 | 2.30 | 34.02 | 234.6 (fs, 125 C) | 150.9 (fs, 125 C) | 0.886 | yes | 15.78 | 27.62, 27.02 |  |
| 2.10 | 0.15 | 0.84 | 2.30 | 34.02 | 248.2 (fs, 125 C) | 143.7 (fs, 125 C) | 0.796 | yes | 16.53 | 28.68, 27.68 |  |
| 2.60 | 0.15 | 0.63 | 2.30 | 36.93 | 231.1 (fs, 125 C) | 139.2 (fs, 125 C) | 0.739 | yes | 14.16 | 23.73, 23.11 | chosen |
| 2.60 | 0.15 | 0.84 | 2.30 | 36.93 | 244.8 (fs, 125 C) | 131.9 (fs, 125 C) | 0.649 | yes | 14.81 | 24.61, 23.66 |  |
| 1.05 | 0.15 | 0.42 | 2.30 | 27.90 | 213.7 (fs, 125 C) | 193.1 (fs, 27 C) | 1.137 | no |  |  |  |
| 2.10 | 0.15 | 0.42 | 2.30 | 34.02 | 207.5 (fs, 125 C) | 165.3 (fs, 125 C) | 1.066 | no |  |  |  |
| 2.60 | 0.15 | 0.42 | 2.30 | 36.93 | 204.0 (fs, 125 C) | 154.5 (fs, 125 C) | 0.931 | no |  |  |  |

Precharge pfets tried on their own extracted column, against 3.2 ns, for the present core and for the core chosen in each round:

| core | fingers x W (um) | total W (um) | corner | precharge (ns) | meets |
|---|---|---|---|---|---|
| present core | 1 x 0.52 | 0.52 | sf, -40 C | 10.30 | no |
| present core | 2 x 0.52 | 1.04 | sf, -40 C | 5.23 | no |
| present core | 3 x 0.42 | 1.26 | sf, -40 C | 4.53 | no |
| present core | 3 x 0.52 | 1.56 | sf, -40 C | 3.58 | no |
| present core | 3 x 0.60 | 1.80 | sf, -40 C | 3.08 | yes |
| present core | 4 x 0.42 | 1.68 | sf, -40 C | 3.44 | no |
| present core | 5 x 0.42 | 2.10 | sf, -40 C | 2.82 | yes |
| present core | 5 x 0.52 | 2.60 | sf, -40 C | 2.24 | yes |
| present core | 6 x 0.60 | 3.60 | sf, -40 C | 1.64 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 1 x 0.52 | 0.52 | sf, -40 C | 12.01 | no |
| core pu2600x150_pd630_ax2300, round 1 | 2 x 0.52 | 1.04 | sf, -40 C | 6.09 | no |
| core pu2600x150_pd630_ax2300, round 1 | 3 x 0.42 | 1.26 | sf, -40 C | 5.26 | no |
| core pu2600x150_pd630_ax2300, round 1 | 3 x 0.60 | 1.80 | sf, -40 C | 3.56 | no |
| core pu2600x150_pd630_ax2300, round 1 | 4 x 0.52 | 2.08 | sf, -40 C | 2.98 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 4 x 0.60 | 2.40 | sf, -40 C | 2.71 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 5 x 0.42 | 2.10 | sf, -40 C | 3.26 | no |
| core pu2600x150_pd630_ax2300, round 1 | 5 x 0.52 | 2.60 | sf, -40 C | 2.59 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 6 x 0.42 | 2.52 | sf, -40 C | 2.74 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 6 x 0.60 | 3.60 | sf, -40 C | 1.88 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 1 x 0.52 | 0.52 | sf, -40 C | 12.01 | no |
| core pu2600x150_pd630_ax2300, round 2 | 2 x 0.52 | 1.04 | sf, -40 C | 6.09 | no |
| core pu2600x150_pd630_ax2300, round 2 | 3 x 0.42 | 1.26 | sf, -40 C | 5.26 | no |
| core pu2600x150_pd630_ax2300, round 2 | 3 x 0.60 | 1.80 | sf, -40 C | 3.56 | no |
| core pu2600x150_pd630_ax2300, round 2 | 4 x 0.60 | 2.40 | sf, -40 C | 2.71 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 5 x 0.42 | 2.10 | sf, -40 C | 3.26 | no |
| core pu2600x150_pd630_ax2300, round 2 | 5 x 0.52 | 2.60 | sf, -40 C | 2.59 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 6 x 0.42 | 2.52 | sf, -40 C | 2.74 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 6 x 0.60 | 3.60 | sf, -40 C | 1.88 | yes |

Sizes of RDG and RDA tried on their own extracted column, against 4 ns:

| core | L (um) | W (um) | corner | read C dV / I (ns) | meets |
|---|---|---|---|---|---|
| present core | 0.30 | 1.50 | fs, -40 C | 4.01 | no |
| present core | 0.30 | 1.51 | fs, -40 C | 3.99 | yes |
| present core | 0.30 | 1.53 | fs, -40 C | 3.95 | yes |
| present core | 0.30 | 1.55 | fs, -40 C | 3.91 | yes |
| present core | 0.30 | 1.57 | fs, -40 C | 3.88 | yes |
| present core | 0.30 | 1.59 | fs, -40 C | 3.84 | yes |
| present core | 0.30 | 1.61 | fs, -40 C | 3.81 | yes |
| present core | 0.30 | 1.63 | fs, -40 C | 3.78 | yes |
| present core | 0.30 | 1.77 | fs, -40 C | 3.63 | yes |
| present core | 0.30 | 1.92 | fs, -40 C | 3.47 | yes |
| present core | 0.30 | 2.06 | fs, -40 C | 3.38 | yes |
| present core | 0.30 | 2.21 | fs, -40 C | 3.26 | yes |
| present core | 0.30 | 2.35 | fs, -40 C | 3.20 | yes |
| present core | 0.30 | 2.50 | fs, -40 C | 3.11 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.63 | fs, -40 C | 4.11 | no |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.65 | fs, -40 C | 4.13 | no |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.67 | fs, -40 C | 4.09 | no |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.69 | fs, -40 C | 4.05 | no |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.71 | fs, -40 C | 4.02 | no |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.72 | fs, -40 C | 4.00 | no |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.73 | fs, -40 C | 3.98 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.75 | fs, -40 C | 3.95 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.77 | fs, -40 C | 3.92 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.92 | fs, -40 C | 3.71 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 2.06 | fs, -40 C | 3.58 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 2.21 | fs, -40 C | 3.43 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 2.35 | fs, -40 C | 3.35 | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 2.50 | fs, -40 C | 3.24 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.63 | fs, -40 C | 4.11 | no |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.65 | fs, -40 C | 4.13 | no |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.67 | fs, -40 C | 4.09 | no |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.69 | fs, -40 C | 4.05 | no |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.71 | fs, -40 C | 4.02 | no |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.72 | fs, -40 C | 4.00 | no |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.73 | fs, -40 C | 3.98 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.75 | fs, -40 C | 3.95 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.77 | fs, -40 C | 3.92 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.92 | fs, -40 C | 3.71 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 2.06 | fs, -40 C | 3.58 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 2.21 | fs, -40 C | 3.43 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 2.35 | fs, -40 C | 3.35 | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 2.50 | fs, -40 C | 3.24 | yes |

Read stacks that meet 4 ns at every corner, drawn over 40 seeds at their slowest corner, against 4.5 ns at the mean plus 4 standard deviations and at the slowest seed. Of the lengths that meet both, the one whose narrowest passing width gives RDG the least gate area is chosen, because RDG's gate loads QB and slows the write settle.

| core | L (um) | W (um) | corner | without mismatch (ns) | mean (ns) | sigma (ns) | mean + 3 sigma (ns) | mean + 4 sigma (ns) | slowest seed (ns) | meets |
|---|---|---|---|---|---|---|---|---|---|---|
| present core | 0.30 | 1.56 | fs, -40 C | 3.90 | 3.92 | 0.25 | 4.67 | 4.92 | 4.64 (7) | no |
| present core | 0.30 | 1.61 | fs, -40 C | 3.81 | 3.81 | 0.21 | 4.44 | 4.65 | 4.24 (28) | no |
| present core | 0.30 | 1.66 | fs, -40 C | 3.79 | 3.79 | 0.23 | 4.49 | 4.72 | 4.20 (19) | no |
| present core | 0.30 | 1.71 | fs, -40 C | 3.71 | 3.74 | 0.19 | 4.30 | 4.49 | 4.30 (15) | yes |
| present core | 0.30 | 1.96 | fs, -40 C | 3.43 | 3.40 | 0.18 | 3.96 | 4.14 | 3.89 (38) | yes |
| present core | 0.30 | 2.50 | fs, -40 C | 3.11 | 3.15 | 0.11 | 3.48 | 3.59 | 3.46 (1) | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.77 | fs, -40 C | 3.91 | 3.98 | 0.20 | 4.59 | 4.79 | 4.45 (2) | no |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.82 | fs, -40 C | 3.84 | 3.85 | 0.21 | 4.48 | 4.69 | 4.25 (7) | no |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.87 | fs, -40 C | 3.77 | 3.71 | 0.16 | 4.20 | 4.36 | 4.17 (3) | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.88 | fs, -40 C | 3.76 | 3.81 | 0.21 | 4.44 | 4.64 | 4.30 (38) | no |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.93 | fs, -40 C | 3.69 | 3.72 | 0.16 | 4.20 | 4.36 | 4.05 (17) | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 1.98 | fs, -40 C | 3.63 | 3.63 | 0.15 | 4.09 | 4.24 | 4.02 (16) | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 2.07 | fs, -40 C | 3.57 | 3.54 | 0.18 | 4.07 | 4.24 | 3.92 (15) | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 2.08 | fs, -40 C | 3.56 | 3.58 | 0.14 | 4.02 | 4.16 | 3.85 (30) | yes |
| core pu2600x150_pd630_ax2300, round 1 | 0.30 | 2.50 | fs, -40 C | 3.24 | 3.25 | 0.13 | 3.65 | 3.78 | 3.56 (12) | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.88 | fs, -40 C | 3.76 | 3.81 | 0.21 | 4.44 | 4.64 | 4.30 (38) | no |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.93 | fs, -40 C | 3.69 | 3.72 | 0.16 | 4.20 | 4.36 | 4.05 (17) | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 1.98 | fs, -40 C | 3.63 | 3.63 | 0.15 | 4.09 | 4.24 | 4.02 (16) | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 2.08 | fs, -40 C | 3.56 | 3.58 | 0.14 | 4.02 | 4.16 | 3.85 (30) | yes |
| core pu2600x150_pd630_ax2300, round 2 | 0.30 | 2.50 | fs, -40 C | 3.24 | 3.25 | 0.13 | 3.65 | 3.78 | 3.56 (12) | yes |

## ihp-sg13g2

| run | command | date | jobs | ngspice runs | wall time |
|---|---|---|---|---|---|
| sizing-ihp-sg13g2-mismatch | `python -m frieze_tile.sizing --kit ihp-sg13g2 --jobs 1 --out build/sizing --designs build/sizing/designs --report build/sizing/sizing-ihp.md --run mismatch` | 2026-12-25 | 1 | 3988 | 49.7 min |

Every figure in this section is from run sizing-ihp-sg13g2-mismatch. The chosen sizes and the timing rules are written to the kit's designs file.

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

The bitcell of the chosen core measures 6.67 um by 3.28 um (21.88 um2) with the final read stack. A PRE finger width is that of one finger of the precharge pfet.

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
| read, C dV / I, mean + 3 sigma of 40 seeds | 3.21 ns | ss, -40 C |  | extracted column |
| read, C dV / I, mean + 4 sigma of 40 seeds | 3.55 ns | ss, -40 C | 4.5 ns or less | extracted column |
| read, C dV / I, slowest of 40 seeds | 3.13 ns (seed 5) | ss, -40 C | 4.5 ns or less | extracted column |
| write settle, mean + 3 sigma of 40 seeds | 0.19 ns | ss, 125 C | 2 ns or less | extracted tile |
| write settle, slowest of 40 seeds | 0.18 ns (seed 40) | ss, 125 C | 2 ns or less | extracted tile |

The read and the write settle of the final sizes under mismatch, at the corner where each is slowest without it, over the seeds 1 to 40 of the kit's mismatch models on the same extracted netlists. The seeds are those of the crossings study.

| figure | corner | without mismatch (ns) | mean (ns) | sigma (ns) | mean + 3 sigma (ns) | criterion (ns) | slowest seed (ns) |
|---|---|---|---|---|---|---|---|
| read, C dV / I | ss, -40 C | 2.23 | 2.21 | 0.34 | 3.21 | 3.55 (4 sigma) | 3.13 (seed 5) |
| write settle | ss, 125 C | 0.16 | 0.16 | 0.01 | 0.19 | 0.19 (3 sigma) | 0.18 (seed 40) |

Figures of the final sizes at every corner, at 0.8 V. Hold SNM, write margin, the read current ratio and DRV (at the corners of its row, bisected to 5 mV) are DC figures of the schematic. The write settle is the time from WWL falling until both storage nodes are within 10% of their rails, worse of writing 0 and 1, on the extracted sram8t_tile with the design's write pulse and edge. The precharge time runs from PRE_N falling with RBL at 0 V until RBL is within 10 mV of the supply, and the read time is the integral of C dV / I from the supply down to 50 mV, with I the DC current into RBL with RWL of row 0 at the supply and C the small-signal capacitance of RBL, both on the extracted sram8t_col16. RBL C and the read current are taken at the supply.

| corner | hold SNM (mV) | write margin (mV) | DRV (V) | write settle (ns) | precharge (ns) | read C dV / I (ns) | RBL C (fF) | read current (uA) | read current ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 361.7 | 234.9 |  | 0.11 | 0.76 | 1.25 | 13.4 | 10.18 | 1.36e+07 |
| tt, 27 C | 350.9 | 270.9 | 0.072 | 0.11 | 0.80 | 1.15 | 13.5 | 11.23 | 2.74e+05 |
| tt, 125 C | 326.8 | 322.9 |  | 0.12 | 0.82 | 1.08 | 13.4 | 12.40 | 3.24e+03 |
| ss, -40 C | 363.9 | 222.0 |  | 0.15 | 1.35 | 2.23 | 13.6 | 5.57 | 6.6e+07 |
| ss, 27 C | 357.0 | 254.9 | 0.075 | 0.16 | 1.34 | 1.96 | 13.6 | 6.46 | 4.98e+06 |
| ss, 125 C | 342.7 | 303.7 |  | 0.16 | 1.26 | 1.70 | 13.7 | 7.74 | 2.59e+04 |
| ff, -40 C | 349.7 | 250.1 |  | 0.00 | 0.51 | 0.79 | 13.3 | 16.51 | 1.33e+06 |
| ff, 27 C | 333.0 | 286.1 | 0.060 | 0.00 | 0.54 | 0.77 | 13.3 | 17.31 | 3.38e+04 |
| ff, 125 C | 302.9 | 339.7 |  | 0.10 | 0.57 | 0.78 | 13.1 | 17.82 | 677 |
| sf, -40 C | 345.3 | 194.1 |  | 0.00 | 0.63 | 1.64 | 13.5 | 7.65 | 3.89e+07 |
| sf, 27 C | 338.3 | 227.7 | 0.102 | 0.10 | 0.66 | 1.48 | 13.5 | 8.64 | 1.15e+06 |
| sf, 125 C | 320.9 | 278.1 |  | 0.11 | 0.69 | 1.34 | 13.6 | 9.90 | 8.97e+03 |
| fs, -40 C | 332.1 | 278.9 |  | 0.13 | 0.98 | 0.98 | 13.4 | 13.11 | 4.54e+06 |
| fs, 27 C | 326.8 | 314.9 | 0.142 | 0.13 | 1.01 | 0.93 | 13.4 | 14.08 | 9.61e+04 |
| fs, 125 C | 308.7 | 366.9 |  | 0.14 | 0.99 | 0.91 | 13.2 | 14.96 | 1.48e+03 |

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

Core candidates of the 60 in the grid: those whose write settle was simulated first, then the others by area. Area is the bitcell outline with the read stack and precharge of the final sizes. Settle is the worst corner on the candidate's own extracted tile, against 1.6 ns. Where it meets that, the settle at its worst corner is drawn over 40 seeds, and the mean plus 3 standard deviations and the slowest seed are given against 2 ns.

| PU W (um) | PU L (um) | PD W (um) | AX W (um) | bitcell (um2) | hold SNM (mV) | write margin (mV) | score | holds at 0.36 V | settle (ns) | settle, mean + 3 sigma and slowest seed (ns) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | 0.15 | 0.60 | 21.74 | 302.9 (ff, 125 C) | 170.1 (sf, -40 C) | 1.126 | yes | 0.15 | 0.19, 0.18 |  |
| 0.15 | 0.13 | 0.30 | 0.60 | 21.74 | 303.7 (ff, 125 C) | 169.3 (sf, -40 C) | 1.116 | yes | 0.15 | 0.19, 0.18 |  |
| 0.15 | 0.13 | 0.45 | 0.60 | 21.74 | 299.5 (fs, 125 C) | 164.5 (sf, -40 C) | 1.056 | yes | 0.16 | 0.20, 0.18 |  |
| 0.15 | 0.13 | 0.15 | 0.40 | 21.74 | 302.9 (ff, 125 C) | 134.1 (sf, -40 C) | 0.676 | yes | 0.15 | 0.18, 0.18 |  |
| 0.15 | 0.13 | 0.30 | 0.40 | 21.74 | 303.7 (ff, 125 C) | 133.3 (sf, -40 C) | 0.666 | yes | 0.15 | 0.18, 0.17 |  |
| 0.15 | 0.13 | 0.45 | 0.40 | 21.74 | 299.5 (fs, 125 C) | 126.9 (sf, -40 C) | 0.586 | yes | 0.15 | 0.19, 0.17 |  |
| 0.15 | 0.13 | 0.15 | 0.80 | 21.88 | 302.9 (ff, 125 C) | 194.1 (sf, -40 C) | 1.426 | yes | 0.16 | 0.19, 0.18 | chosen |
| 0.15 | 0.13 | 0.30 | 0.80 | 21.88 | 303.6 (ff, 125 C) | 194.1 (sf, -40 C) | 1.426 | yes | 0.16 | 0.19, 0.19 |  |
| 0.15 | 0.13 | 0.45 | 0.80 | 21.88 | 299.5 (fs, 125 C) | 189.3 (sf, -40 C) | 1.366 | yes | 0.16 | 0.20, 0.19 |  |
| 0.15 | 0.13 | 0.15 | 0.30 | 21.74 | 302.9 (ff, 125 C) | 110.1 (sf, -40 C) | 0.376 | yes |  |  |  |
| 0.15 | 0.13 | 0.30 | 0.30 | 21.74 | 303.7 (ff, 125 C) | 109.3 (sf, -40 C) | 0.366 | yes |  |  |  |
| 0.15 | 0.13 | 0.45 | 0.30 | 21.74 | 299.5 (fs, 125 C) | 102.1 (sf, -40 C) | 0.276 | yes |  |  |  |

Precharge pfets tried on their own extracted column, against 1.6 ns, for the present core and for the core chosen in each round:

| core | fingers x W (um) | total W (um) | corner | precharge (ns) | meets |
|---|---|---|---|---|---|
| present core | 1 x 0.30 | 0.30 | ss, -40 C | 2.17 | no |
| present core | 1 x 0.45 | 0.45 | ss, -40 C | 1.42 | yes |
| present core | 2 x 0.15 | 0.30 | ss, -40 C | 1.35 | yes |
| present core | 2 x 0.45 | 0.90 | ss, -40 C | 0.76 | yes |
| present core | 6 x 0.45 | 2.70 | ss, -40 C | 0.33 | yes |
| core pu150x130_pd150_ax800, round 1 | 1 x 0.30 | 0.30 | ss, -40 C | 2.17 | no |
| core pu150x130_pd150_ax800, round 1 | 1 x 0.45 | 0.45 | ss, -40 C | 1.42 | yes |
| core pu150x130_pd150_ax800, round 1 | 2 x 0.15 | 0.30 | ss, -40 C | 1.35 | yes |
| core pu150x130_pd150_ax800, round 1 | 2 x 0.45 | 0.90 | ss, -40 C | 0.76 | yes |
| core pu150x130_pd150_ax800, round 1 | 6 x 0.45 | 2.70 | ss, -40 C | 0.33 | yes |

Sizes of RDG and RDA tried on their own extracted column, against 4 ns:

| core | L (um) | W (um) | corner | read C dV / I (ns) | meets |
|---|---|---|---|---|---|
| present core | 0.13 | 0.15 | ss, -40 C | 2.23 | yes |
| present core | 0.13 | 0.16 | ss, -40 C | 2.47 | yes |
| present core | 0.13 | 0.18 | ss, -40 C | 2.68 | yes |
| present core | 0.13 | 0.22 | ss, -40 C | 2.65 | yes |
| present core | 0.13 | 0.30 | ss, -40 C | 2.20 | yes |
| present core | 0.13 | 0.47 | ss, -40 C | 1.58 | yes |
| present core | 0.13 | 0.80 | ss, -40 C | 1.08 | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.15 | ss, -40 C | 2.23 | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.16 | ss, -40 C | 2.47 | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.18 | ss, -40 C | 2.68 | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.22 | ss, -40 C | 2.65 | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.30 | ss, -40 C | 2.20 | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.47 | ss, -40 C | 1.58 | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.80 | ss, -40 C | 1.08 | yes |

Read stacks that meet 4 ns at every corner, drawn over 40 seeds at their slowest corner, against 4.5 ns at the mean plus 4 standard deviations and at the slowest seed. Of the lengths that meet both, the one whose narrowest passing width gives RDG the least gate area is chosen, because RDG's gate loads QB and slows the write settle.

| core | L (um) | W (um) | corner | without mismatch (ns) | mean (ns) | sigma (ns) | mean + 3 sigma (ns) | mean + 4 sigma (ns) | slowest seed (ns) | meets |
|---|---|---|---|---|---|---|---|---|---|---|
| present core | 0.13 | 0.15 | ss, -40 C | 2.23 | 2.21 | 0.34 | 3.21 | 3.55 | 3.13 (5) | yes |
| present core | 0.13 | 0.25 | ss, -40 C | 2.49 | 2.56 | 0.30 | 3.46 | 3.76 | 3.18 (18) | yes |
| present core | 0.13 | 0.45 | ss, -40 C | 1.63 | 1.67 | 0.15 | 2.14 | 2.29 | 2.05 (1) | yes |
| present core | 0.13 | 0.80 | ss, -40 C | 1.08 | 1.08 | 0.07 | 1.29 | 1.35 | 1.23 (15) | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.15 | ss, -40 C | 2.23 | 2.21 | 0.34 | 3.21 | 3.55 | 3.13 (5) | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.25 | ss, -40 C | 2.49 | 2.56 | 0.30 | 3.46 | 3.76 | 3.18 (18) | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.45 | ss, -40 C | 1.63 | 1.67 | 0.15 | 2.14 | 2.29 | 2.05 (1) | yes |
| core pu150x130_pd150_ax800, round 1 | 0.13 | 0.80 | ss, -40 C | 1.08 | 1.08 | 0.07 | 1.29 | 1.35 | 1.23 (15) | yes |
