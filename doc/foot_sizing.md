# Foot driver sizing

The foot driver sram8t_foot of a VCG row is an inverter of RWL that drives the row's virtual
ground RGND: FN pulls it to VSS while the row is read, and FP returns it to VDD after RWL falls.
frieze_tile/studies/foot.py sizes both at every corner of the VCG specification, at the
specification's supply, on the read of a whole row of zeros, which draws the most current
through RGND, and writes this report from the figures that its run keeps. The RGND wire's
resistance is counted.

## Testbench

The row is built from netlists that `signoff extract` made of sram8t_vcg_cell and sram8t_foot
drawn with each candidate size. The foot stands at one end of the row, or a foot stands at every
tap strip, and one VCG cell stands at the centre of every live column. Each cell's RGND port is its own node, joined to the next by
the resistance of the RGND track between them. Column positions and tap strips are those of
the release-1 array plan for the VCG cell and tap strip. The resistance is the track's length
over its drawn width, read from the RGND pin of the built cell, times the sheet resistance of
the kit's Magic extraction. Every cell stores 0 (QB at VDD), and RWL drives every RDA gate and
the foot's gates from an ideal source. A lone cell with RGND on VSS sits in the same deck as
the reference. The decks are these:

| deck | conditions | figures |
|---|---|---|
| dc | RWL at the supply, every RBL held at the supply | RGND at every cell, the read current of every cell and of the lone cell, the foot's current |
| read | every RBL on a capacitor of a 16-row column and precharged, RWL rising in the design's edge, and a second lone cell whose RGND falls with RWL from an ideal source | read time of every cell and of both lone cells, RWL at half the supply to RBL below 50 mV |
| restore | the row read with every RBL at 0 V, then RWL falling in the design's edge | time from RWL at half the supply until every RGND node stays within 5 mV of the supply |
| ron | the foot alone with RWL at the supply and RGND forced to 20 mV | the foot's on-resistance, for the hand calculation |

The RBL capacitor is the largest RBL capacitance over the corners on the extracted
sram8t_col16 of release 1 (the bitcell sizing report, runs sizing-sky130A-mismatch-2 and
sizing-ihp-sg13g2-mismatch). The extracted cell's own RBL load is counted a second time on top
of it, one of the 18 read-stack drains that the column's figure holds. The wordline's
resistance is not modelled.

## Criteria

The worst cell of a row of zeros must read within 1/0.9 of the read time of a lone VCG
cell on an ideal foot, whose RGND falls from the supply to VSS with RWL's edge, at every
corner: the read ratio, the ideal-foot cell's read time over the worst cell's, must be
0.9 or more. The foot then costs the read at most 11% of its time,
the same share at every corner, so that the cold slow corners keep the margin that the read
stack was sized with below the read access limit. A criterion in volts would be set at the
fast hot corner, where the drop is largest and costs least.

The reference is the ideal foot and not a cell on VSS, because the fall of RGND itself slows
the read by more than any foot can recover. RGND sits at the supply until RWL rises, and its
fall couples QB down through the gate of RDG, which is on. QB then returns to the supply through
the pull-up, which is weak at the cold corners. The tables give the lone cell on VSS as well, and
the gap between it and the ideal-foot cell is the cost of the port's swing, which no foot size
changes.

FP must restore RGND within the least PRE_N low time of the design's timing rules at every
corner, so that the next read of another row finds every unaccessed read stack with no
drain-source voltage.

FN is searched in steps of two fingers of the widest finger that the nfet band holds, up to the
largest foot cell that is no wider than 4 VCG cells, with FP at its designed count or
FN's, whichever is less. The largest foot is simulated first, corner by corner until one misses,
then the worst corner is searched by bisection and the size found is checked at every corner
again. The kit's
low-threshold nfet as FN (sky130A only, because ihp-sg13g2 has no low-threshold device among
its low-voltage MOS models) and a foot of the standard nfet at every tap strip are searched on
every row as well, and the first of the three options that meets the criterion is chosen.
FP is then searched the same way from one finger to FN's count, and the
read is judged again with the final FP, because FP's drains load RGND.

| kit | FN finger (um) | FP finger (um) | RBL (fF) |
|---|---|---|---|
| sky130A | 2.6 | 2.6 | 49.7 |
| ihp-sg13g2 | 0.9 | 0.88 | 13.7 |

## sky130A

| run | command | ngspice runs kept |
|---|---|---|
| foot-sizing-2 | `python -m frieze_tile.studies.foot --kit both --run foot-sizing-2` | 405 |

Every figure in this section is from run foot-sizing-2. The command resumes from the results that the run keeps, so a run cut short and started again with the same name gives the same figures.

RGND is drawn 1.69 um wide on met1 across the 5.83 um of the VCG cell. At the 125 mohm per square of the kit's Magic extraction (ngspice style, typical variant) one cell pitch is 0.43 ohm. The resistance from the end foot to the far cell follows for each row.

| columns | row with tap strips (um) | foot to far cell (ohm) |
|---|---|---|
| 16 | 108.79 | 8.0 |
| 32 | 204.38 | 14.7 |

The chosen foot of each row length, with its worst corners. Where no FP restores RGND within 4 ns, the FN found is given with FP at its designed count.

| columns | foot | devices | foot cell width (um) | read ratio, least | RGND rise (mV), most | restore (ns), slowest | FP restores in time |
|---|---|---|---|---|---|---|---|
| 16 | one foot at the row's end, FN of the kit's low-threshold nfet | FN 40 x 2.6/0.15 um (sky130_fd_pr__nfet_01v8_lvt), FP 2 x 2.6/0.15 um (sky130_fd_pr__pfet_01v8) | 18.215 | 0.903 (ss, 125 C) | 12.8 (sf, 125 C) | not reached (tt, -40 C) | no |
| 32 | a foot at every tap strip of the row | 8 feet, each FN 16 x 2.6/0.15 um (sky130_fd_pr__nfet_01v8), FP 2 x 2.6/0.15 um (sky130_fd_pr__pfet_01v8) | 7.895 | 0.901 (fs, -40 C) | 8.4 (sf, 125 C) | not reached (tt, -40 C) | no |

A row of 16 zeros on FN 40 x 2.6/0.15 um (sky130_fd_pr__nfet_01v8_lvt), FP 2 x 2.6/0.15 um (sky130_fd_pr__pfet_01v8), at every corner at 0.9 V. The rise and the currents are DC figures with every RBL at the supply, and the worst cell is the one with the least current. The read times run from RWL at half the supply to RBL below 50 mV on 49.7 fF. The read ratio is that of the lone cell on an ideal foot to the worst cell, and QB is the lowest that the ideal-foot cell's QB reaches during the read. A restore not reached took longer than the window of 8 ns after RWL fell.

| corner | RGND rise (mV) | worst cell (uA) | lone cell (uA) | current ratio | worst cell read (ns) | ideal-foot cell read (ns) | read ratio | lone cell on VSS read (ns) | QB (mV) | row current (uA) | restore (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 7.1 | 17.49 | 19.02 | 0.919 | 3.52 | 3.28 | 0.932 | 2.71 | 808 | 281 | not reached |
| tt, 27 C | 8.9 | 19.75 | 21.53 | 0.917 | 2.86 | 2.62 | 0.914 | 2.49 | 833 | 317 | 7.61 |
| tt, 125 C | 11.5 | 21.60 | 23.64 | 0.913 | 2.71 | 2.47 | 0.911 | 2.37 | 846 | 347 | 3.31 |
| ss, -40 C | 6.9 | 13.68 | 14.95 | 0.915 | 4.91 | 4.61 | 0.939 | 3.38 | 804 | 220 | not reached |
| ss, 27 C | 8.8 | 16.00 | 17.54 | 0.912 | 3.52 | 3.19 | 0.907 | 3.01 | 829 | 257 | not reached |
| ss, 125 C | 11.4 | 17.96 | 19.76 | 0.909 | 3.22 | 2.91 | 0.903 | 2.80 | 844 | 288 | 4.46 |
| ff, -40 C | 7.4 | 21.90 | 23.76 | 0.922 | 2.67 | 2.48 | 0.928 | 2.20 | 814 | 352 | not reached |
| ff, 27 C | 9.2 | 24.01 | 26.09 | 0.920 | 2.36 | 2.18 | 0.921 | 2.08 | 838 | 386 | 4.63 |
| ff, 125 C | 11.7 | 25.69 | 28.04 | 0.916 | 2.29 | 2.11 | 0.919 | 2.03 | 848 | 413 | 2.56 |
| sf, -40 C | 8.2 | 24.38 | 26.50 | 0.920 | 3.65 | 3.45 | 0.945 | 1.95 | 778 | 392 | not reached |
| sf, 27 C | 10.1 | 26.04 | 28.35 | 0.918 | 2.31 | 2.12 | 0.921 | 1.93 | 806 | 418 | not reached |
| sf, 125 C | 12.8 | 27.23 | 29.78 | 0.914 | 2.21 | 2.02 | 0.916 | 1.93 | 832 | 437 | 4.23 |
| fs, -40 C | 6.3 | 11.73 | 12.83 | 0.914 | 4.59 | 4.17 | 0.910 | 3.97 | 836 | 188 | not reached |
| fs, 27 C | 8.1 | 14.30 | 15.65 | 0.913 | 3.82 | 3.47 | 0.907 | 3.35 | 850 | 229 | 4.73 |
| fs, 125 C | 10.5 | 16.59 | 18.21 | 0.911 | 3.43 | 3.11 | 0.905 | 3.00 | 856 | 266 | 2.78 |

A row of 32 zeros on 8 feet, each FN 16 x 2.6/0.15 um (sky130_fd_pr__nfet_01v8), FP 2 x 2.6/0.15 um (sky130_fd_pr__pfet_01v8), at every corner at 0.9 V. The rise and the currents are DC figures with every RBL at the supply, and the worst cell is the one with the least current. The read times run from RWL at half the supply to RBL below 50 mV on 49.7 fF. The read ratio is that of the lone cell on an ideal foot to the worst cell, and QB is the lowest that the ideal-foot cell's QB reaches during the read. A restore not reached took longer than the window of 8 ns after RWL fell.

| corner | RGND rise (mV) | worst cell (uA) | lone cell (uA) | current ratio | worst cell read (ns) | ideal-foot cell read (ns) | read ratio | lone cell on VSS read (ns) | QB (mV) | row current (uA) | restore (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 6.2 | 17.66 | 19.02 | 0.929 | 3.53 | 3.28 | 0.930 | 2.71 | 808 | 566 | not reached |
| tt, 27 C | 7.0 | 20.13 | 21.53 | 0.935 | 2.84 | 2.62 | 0.922 | 2.49 | 833 | 645 | 2.66 |
| tt, 125 C | 8.1 | 22.20 | 23.64 | 0.939 | 2.66 | 2.47 | 0.927 | 2.37 | 846 | 711 | 1.16 |
| ss, -40 C | 6.5 | 13.74 | 14.95 | 0.919 | 4.95 | 4.61 | 0.931 | 3.38 | 804 | 440 | not reached |
| ss, 27 C | 7.1 | 16.29 | 17.54 | 0.929 | 3.49 | 3.19 | 0.915 | 3.01 | 829 | 522 | 4.71 |
| ss, 125 C | 8.0 | 18.49 | 19.76 | 0.936 | 3.16 | 2.91 | 0.922 | 2.80 | 844 | 592 | 1.56 |
| ff, -40 C | 6.0 | 22.25 | 23.76 | 0.936 | 2.67 | 2.48 | 0.929 | 2.20 | 814 | 713 | 5.78 |
| ff, 27 C | 6.9 | 24.53 | 26.09 | 0.940 | 2.35 | 2.18 | 0.928 | 2.08 | 838 | 786 | 1.63 |
| ff, 125 C | 8.1 | 26.40 | 28.04 | 0.942 | 2.26 | 2.11 | 0.931 | 2.03 | 848 | 847 | 0.89 |
| sf, -40 C | 6.4 | 24.83 | 26.50 | 0.937 | 3.64 | 3.45 | 0.947 | 1.95 | 778 | 795 | not reached |
| sf, 27 C | 7.3 | 26.67 | 28.35 | 0.941 | 2.28 | 2.12 | 0.930 | 1.93 | 806 | 854 | 5.40 |
| sf, 125 C | 8.4 | 28.09 | 29.78 | 0.943 | 2.17 | 2.02 | 0.933 | 1.93 | 832 | 900 | 1.45 |
| fs, -40 C | 6.3 | 11.74 | 12.83 | 0.915 | 4.63 | 4.17 | 0.901 | 3.97 | 836 | 376 | 4.58 |
| fs, 27 C | 6.8 | 14.50 | 15.65 | 0.926 | 3.81 | 3.47 | 0.911 | 3.35 | 850 | 464 | 1.68 |
| fs, 125 C | 7.8 | 16.99 | 18.21 | 0.933 | 3.38 | 3.11 | 0.919 | 3.00 | 856 | 545 | 0.98 |

The RGND rise of the row of 16 against a hand calculation: the foot's on-resistance from its own DC run (RGND forced to 20 mV) times the row's current, plus each wire segment times the current of the cells beyond it. The study fails where the two differ by more than 25%.

| corner | foot R (ohm) | row current (uA) | foot share (mV) | wire share (mV) | hand (mV) | simulated (mV) | difference |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 21.1 | 281 | 5.9 | 1.3 | 7.3 | 7.1 | +3% |
| tt, 27 C | 24.0 | 317 | 7.6 | 1.5 | 9.1 | 8.9 | +2% |
| tt, 125 C | 28.8 | 347 | 10.0 | 1.6 | 11.6 | 11.5 | +1% |
| ss, -40 C | 27.7 | 220 | 6.1 | 1.0 | 7.1 | 6.9 | +4% |
| ss, 27 C | 30.4 | 257 | 7.8 | 1.2 | 9.0 | 8.8 | +2% |
| ss, 125 C | 35.5 | 288 | 10.2 | 1.4 | 11.6 | 11.4 | +1% |
| ff, -40 C | 16.7 | 352 | 5.9 | 1.6 | 7.5 | 7.4 | +2% |
| ff, 27 C | 19.5 | 386 | 7.5 | 1.8 | 9.3 | 9.2 | +2% |
| ff, 125 C | 24.0 | 413 | 9.9 | 1.9 | 11.8 | 11.7 | +1% |
| sf, -40 C | 16.7 | 392 | 6.5 | 1.8 | 8.4 | 8.2 | +2% |
| sf, 27 C | 19.8 | 418 | 8.3 | 2.0 | 10.2 | 10.1 | +1% |
| sf, 125 C | 24.8 | 437 | 10.8 | 2.0 | 12.9 | 12.8 | +1% |
| fs, -40 C | 30.1 | 188 | 5.7 | 0.9 | 6.6 | 6.3 | +4% |
| fs, 27 C | 31.4 | 229 | 7.2 | 1.1 | 8.3 | 8.1 | +2% |
| fs, 125 C | 35.3 | 266 | 9.4 | 1.2 | 10.6 | 10.5 | +1% |

No FP of the standard pfet restores RGND in time on the row of 16, so FP of sky130_fd_pr__pfet_01v8_lvt at its least length of 0.35 um was tried in the testbench, with the device swapped in the extracted foot: it restores RGND within 4 ns at every corner with 3 fingers. The foot cell cannot draw this FP yet, because FP's gates continue FN's at one length. Restore times of FP with 3 fingers:

| corner | restore (ns) |
|---|---|
| tt, -40 C | 2.22 |
| tt, 27 C | 2.13 |
| tt, 125 C | 2.15 |
| ss, -40 C | 3.25 |
| ss, 27 C | 2.81 |
| ss, 125 C | 2.64 |
| ff, -40 C | 1.67 |
| ff, 27 C | 1.70 |
| ff, 125 C | 1.81 |
| sf, -40 C | 3.57 |
| sf, 27 C | 2.84 |
| sf, 125 C | 2.53 |
| fs, -40 C | 1.72 |
| fs, 27 C | 1.80 |
| fs, 125 C | 1.95 |

Every option tried, in order. The largest foot of each is simulated corner by corner and stops at the first corner that misses, so the corners counted are those simulated.

| option | columns | largest | worst figure of the largest | outcome |
|---|---|---|---|---|
| one foot of the standard nfet at the row's end | 16 | 1 x FN 50 fingers | 0.873 (fs, -40 C, 15 corners) | misses 0.9 with the largest foot |
| one foot at the row's end, FN of the kit's low-threshold nfet | 16 | 1 x FN 50 fingers | 0.917 (ss, 125 C, 15 corners) | meets 0.9 at every corner with FN 40 fingers |
| a foot at every tap strip of the row | 16 | 5 x FN 50 fingers | 0.960 (fs, -40 C, 15 corners) | meets 0.9 at every corner with FN 14 fingers |
| FP of sky130_fd_pr__pfet_01v8 on the chosen FN | 16 | FP 40 fingers | restore not reached (sf, -40 C, 15 corners) | misses the 4 ns restore |
| one foot of the standard nfet at the row's end | 32 | 1 x FN 50 fingers | 0.775 (fs, -40 C, 15 corners) | misses 0.9 with the largest foot |
| one foot at the row's end, FN of the kit's low-threshold nfet | 32 | 1 x FN 50 fingers | 0.843 (ss, 125 C, 15 corners) | misses 0.9 with the largest foot |
| a foot at every tap strip of the row | 32 | 8 x FN 50 fingers | 0.954 (fs, -40 C, 15 corners) | meets 0.9 at every corner with FN 16 fingers |
| FP of sky130_fd_pr__pfet_01v8 on the chosen FN | 32 | FP 16 fingers | restore 7.00 ns (ss, -40 C, 4 corners) | misses the 4 ns restore |

## ihp-sg13g2

| run | command | ngspice runs kept |
|---|---|---|
| foot-sizing-2 | `python -m frieze_tile.studies.foot --kit both --run foot-sizing-2` | 360 |

Every figure in this section is from run foot-sizing-2. The command resumes from the results that the run keeps, so a run cut short and started again with the same name gives the same figures.

RGND is drawn 0.2 um wide on Metal2 across the 6.67 um of the VCG cell. At the 88 mohm per square of the kit's Magic extraction (ngspice style, typical variant) one cell pitch is 2.93 ohm. The resistance from the end foot to the far cell follows for each row.

| columns | row with tap strips (um) | foot to far cell (ohm) |
|---|---|---|
| 16 | 126.16 | 55.5 |
| 32 | 236.54 | 100.2 |

The chosen foot of each row length, with its worst corners. Where no FP restores RGND within 2 ns, the FN found is given with FP at its designed count.

| columns | foot | devices | foot cell width (um) | read ratio, least | RGND rise (mV), most | restore (ns), slowest | FP restores in time |
|---|---|---|---|---|---|---|---|
| 16 | one foot of the standard nfet at the row's end | FN 42 x 0.9/0.13 um (sg13_lv_nmos), FP 3 x 0.88/0.13 um (sg13_lv_pmos) | 22.305 | 0.901 (fs, -40 C) | 19.4 (ff, 125 C) | 1.40 (ss, -40 C) | yes |
| 32 | a foot at every tap strip of the row | 8 feet, each FN 8 x 0.9/0.13 um (sg13_lv_nmos), FP 1 x 0.88/0.13 um (sg13_lv_pmos) | 4.965 | 0.915 (tt, -40 C) | 15.2 (ff, 125 C) | 0.97 (ss, -40 C) | yes |

A row of 16 zeros on FN 42 x 0.9/0.13 um (sg13_lv_nmos), FP 3 x 0.88/0.13 um (sg13_lv_pmos), at every corner at 0.8 V. The rise and the currents are DC figures with every RBL at the supply, and the worst cell is the one with the least current. The read times run from RWL at half the supply to RBL below 50 mV on 13.7 fF. The read ratio is that of the lone cell on an ideal foot to the worst cell, and QB is the lowest that the ideal-foot cell's QB reaches during the read. A restore not reached took longer than the window of 4 ns after RWL fell.

| corner | RGND rise (mV) | worst cell (uA) | lone cell (uA) | current ratio | worst cell read (ns) | ideal-foot cell read (ns) | read ratio | lone cell on VSS read (ns) | QB (mV) | row current (uA) | restore (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 12.2 | 9.25 | 10.18 | 0.909 | 1.56 | 1.41 | 0.904 | 1.39 | 781 | 150 | 0.95 |
| tt, 27 C | 13.1 | 10.26 | 11.23 | 0.913 | 1.43 | 1.31 | 0.910 | 1.28 | 779 | 166 | 0.92 |
| tt, 125 C | 14.9 | 11.38 | 12.39 | 0.918 | 1.34 | 1.23 | 0.919 | 1.20 | 778 | 184 | 0.84 |
| ss, -40 C | 7.9 | 5.15 | 5.57 | 0.924 | 2.67 | 2.45 | 0.918 | 2.42 | 780 | 83 | 1.40 |
| ss, 27 C | 8.7 | 5.98 | 6.46 | 0.926 | 2.34 | 2.15 | 0.920 | 2.12 | 777 | 96 | 1.31 |
| ss, 125 C | 10.6 | 7.18 | 7.74 | 0.928 | 2.01 | 1.86 | 0.923 | 1.82 | 774 | 116 | 1.15 |
| ff, -40 C | 17.1 | 14.84 | 16.51 | 0.899 | 1.03 | 0.93 | 0.902 | 0.90 | 785 | 240 | 0.68 |
| ff, 27 C | 17.9 | 15.66 | 17.31 | 0.905 | 0.99 | 0.90 | 0.912 | 0.88 | 783 | 254 | 0.66 |
| ff, 125 C | 19.4 | 16.24 | 17.81 | 0.912 | 0.99 | 0.91 | 0.924 | 0.88 | 782 | 263 | 0.62 |
| sf, -40 C | 9.9 | 7.02 | 7.65 | 0.917 | 2.00 | 1.83 | 0.911 | 1.80 | 784 | 113 | 0.81 |
| sf, 27 C | 10.8 | 7.94 | 8.64 | 0.920 | 1.80 | 1.65 | 0.915 | 1.62 | 781 | 128 | 0.78 |
| sf, 125 C | 12.6 | 9.13 | 9.89 | 0.923 | 1.62 | 1.49 | 0.920 | 1.46 | 780 | 147 | 0.72 |
| fs, -40 C | 14.5 | 11.86 | 13.11 | 0.904 | 1.26 | 1.13 | 0.901 | 1.10 | 779 | 192 | 1.13 |
| fs, 27 C | 15.4 | 12.80 | 14.08 | 0.909 | 1.18 | 1.08 | 0.909 | 1.05 | 777 | 207 | 1.08 |
| fs, 125 C | 17.0 | 13.69 | 14.96 | 0.915 | 1.14 | 1.05 | 0.921 | 1.02 | 777 | 221 | 0.97 |

A row of 32 zeros on 8 feet, each FN 8 x 0.9/0.13 um (sg13_lv_nmos), FP 1 x 0.88/0.13 um (sg13_lv_pmos), at every corner at 0.8 V. The rise and the currents are DC figures with every RBL at the supply, and the worst cell is the one with the least current. The read times run from RWL at half the supply to RBL below 50 mV on 13.7 fF. The read ratio is that of the lone cell on an ideal foot to the worst cell, and QB is the lowest that the ideal-foot cell's QB reaches during the read. A restore not reached took longer than the window of 4 ns after RWL fell.

| corner | RGND rise (mV) | worst cell (uA) | lone cell (uA) | current ratio | worst cell read (ns) | ideal-foot cell read (ns) | read ratio | lone cell on VSS read (ns) | QB (mV) | row current (uA) | restore (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 10.1 | 9.41 | 10.18 | 0.924 | 1.54 | 1.41 | 0.915 | 1.39 | 781 | 302 | 0.67 |
| tt, 27 C | 10.7 | 10.43 | 11.23 | 0.929 | 1.42 | 1.31 | 0.921 | 1.28 | 779 | 334 | 0.65 |
| tt, 125 C | 12.3 | 11.55 | 12.39 | 0.932 | 1.32 | 1.23 | 0.929 | 1.20 | 778 | 370 | 0.59 |
| ss, -40 C | 7.1 | 5.19 | 5.57 | 0.932 | 2.66 | 2.45 | 0.923 | 2.42 | 780 | 166 | 0.97 |
| ss, 27 C | 7.7 | 6.04 | 6.46 | 0.935 | 2.33 | 2.15 | 0.926 | 2.12 | 777 | 193 | 0.92 |
| ss, 125 C | 9.3 | 7.25 | 7.74 | 0.936 | 2.00 | 1.86 | 0.928 | 1.82 | 774 | 232 | 0.81 |
| ff, -40 C | 13.1 | 15.22 | 16.51 | 0.922 | 1.01 | 0.93 | 0.919 | 0.90 | 785 | 488 | 0.49 |
| ff, 27 C | 13.6 | 16.05 | 17.31 | 0.927 | 0.97 | 0.90 | 0.928 | 0.88 | 783 | 515 | 0.47 |
| ff, 125 C | 15.2 | 16.58 | 17.81 | 0.931 | 0.97 | 0.91 | 0.938 | 0.88 | 782 | 532 | 0.44 |
| sf, -40 C | 8.6 | 7.10 | 7.65 | 0.928 | 1.99 | 1.83 | 0.919 | 1.80 | 784 | 228 | 0.57 |
| sf, 27 C | 9.1 | 8.05 | 8.64 | 0.932 | 1.78 | 1.65 | 0.923 | 1.62 | 781 | 258 | 0.56 |
| sf, 125 C | 10.8 | 9.24 | 9.89 | 0.934 | 1.60 | 1.49 | 0.928 | 1.46 | 780 | 296 | 0.51 |
| fs, -40 C | 11.6 | 12.11 | 13.11 | 0.923 | 1.24 | 1.13 | 0.915 | 1.10 | 779 | 388 | 0.79 |
| fs, 27 C | 12.1 | 13.07 | 14.08 | 0.928 | 1.16 | 1.08 | 0.923 | 1.05 | 777 | 419 | 0.76 |
| fs, 125 C | 13.7 | 13.93 | 14.96 | 0.932 | 1.13 | 1.05 | 0.932 | 1.02 | 777 | 447 | 0.68 |

The RGND rise of the row of 16 against a hand calculation: the foot's on-resistance from its own DC run (RGND forced to 20 mV) times the row's current, plus each wire segment times the current of the cells beyond it. The study fails where the two differ by more than 25%.

| corner | foot R (ohm) | row current (uA) | foot share (mV) | wire share (mV) | hand (mV) | simulated (mV) | difference |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 50.7 | 150 | 7.6 | 4.9 | 12.4 | 12.2 | +2% |
| tt, 27 C | 47.9 | 166 | 7.9 | 5.4 | 13.3 | 13.1 | +2% |
| tt, 125 C | 49.4 | 184 | 9.1 | 6.0 | 15.0 | 14.9 | +1% |
| ss, -40 C | 65.5 | 83 | 5.4 | 2.7 | 8.1 | 7.9 | +3% |
| ss, 27 C | 60.7 | 96 | 5.9 | 3.1 | 9.0 | 8.7 | +3% |
| ss, 125 C | 60.5 | 116 | 7.0 | 3.8 | 10.8 | 10.6 | +2% |
| ff, -40 C | 39.5 | 240 | 9.5 | 7.8 | 17.3 | 17.1 | +1% |
| ff, 27 C | 38.8 | 254 | 9.8 | 8.2 | 18.1 | 17.9 | +1% |
| ff, 125 C | 41.9 | 263 | 11.0 | 8.5 | 19.5 | 19.4 | +1% |
| sf, -40 C | 57.4 | 113 | 6.5 | 3.7 | 10.2 | 9.9 | +3% |
| sf, 27 C | 53.6 | 128 | 6.9 | 4.2 | 11.0 | 10.8 | +2% |
| sf, 125 C | 54.4 | 147 | 8.0 | 4.8 | 12.8 | 12.6 | +2% |
| fs, -40 C | 44.5 | 192 | 8.5 | 6.2 | 14.8 | 14.5 | +2% |
| fs, 27 C | 42.8 | 207 | 8.9 | 6.7 | 15.6 | 15.4 | +1% |
| fs, 125 C | 45.3 | 221 | 10.0 | 7.2 | 17.2 | 17.0 | +1% |

Every option tried, in order. The largest foot of each is simulated corner by corner and stops at the first corner that misses, so the corners counted are those simulated.

| option | columns | largest | worst figure of the largest | outcome |
|---|---|---|---|---|
| one foot of the standard nfet at the row's end | 16 | 1 x FN 50 fingers | 0.908 (fs, -40 C, 15 corners) | meets 0.9 at every corner with FN 42 fingers |
| a foot at every tap strip of the row | 16 | 5 x FN 50 fingers | 0.979 (tt, -40 C, 15 corners) | meets 0.9 at every corner with FN 6 fingers |
| one foot of the standard nfet at the row's end | 32 | 1 x FN 50 fingers | 0.812 (tt, -40 C, 1 corner) | misses 0.9 with the largest foot |
| a foot at every tap strip of the row | 32 | 8 x FN 50 fingers | 0.976 (tt, -40 C, 15 corners) | meets 0.9 at every corner with FN 8 fingers |
