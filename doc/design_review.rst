Design review
=============

Each finding of the design review of the plan is listed with its failing case, its severity, the
fix or the reason for none, and the test or run that covers it. Cases S1 to S3 come from a
second reading of the plan and the specification, M1 and M2 from the mismatch crossings of
the corner crossings study (``doc/crossings.md``), L1 from the comparison of the arrays'
Liberty with whole arrays, V1 from the review of the second release (design review of the
architecture, "Review of the second release"), G1 from the foot sizing study
(``doc/foot_sizing.md``) and G2 from the access runs of the VCG array. Where the covering test does not exist yet,
the entry says so and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A bare bitcell has no well tie, so LVS and every bench would see floating bodies.
     - high
     - The untapped cells, the precharge and dummy cells among them, are signoff row cells
       checked between tap strips. The tile, the column and the arrays hold tap strips, so their
       wells are tied inside.
     - signoff drc and lvs of the 13 cells on each kit; ``make taps`` on the column and the
       arrays; ``tests/test_ties.py`` checks on both
       kits that the tile ties the n-well to VDD and the substrate to VSS. On ihp-sg13g2 signoff's
       lvs of sram8t_tap alone is a listed tool row, and the tie check stands in for it.
   * - R2
     - Q and QB were internal nets that a testbench could not reach.
     - high
     - Q and QB are labelled pins of sram8t_cell and sram8t_tile.
     - signoff lvs of sram8t_cell and sram8t_tile with nine ports;
       ``tests/test_build.py::test_bitcell_labels_its_storage_nodes``.
   * - R3
     - A read in which RBL falls below 50 mV before RWL rises would print a negative access time
       and pass.
     - high
     - The row read_rbl_before_rwl is locked, and the access bench prints no time for a read that
       fails the criterion.
     - The access bench on the extracted sram8t_col16 at all fifteen corners of both kits (run
       so-12); ``tests/test_access.py`` on planted waveforms (a fall just inside and just past
       50 mV, a fall before RWL, no fall, a 1 that sags or ends low, unequal times in both
       orders, a missing and a garbled waveform file). With PRE_N held high throughout, run
       held-off-2 failed both rows at every corner of ihp-sg13g2 and at 13 corners of sky130A.
       At ff, 125 C and fs, 125 C on sky130A the off low-threshold precharge pfets leak about
       1 uA into RBL and charge it through the 45 ns wait, so the reads pass there (1.10 ns and
       2.51 ns, RBL at 130 mV and 187 mV before RWL). That is a listed miss, kept as
       ``tests/after_signoff/test_second_methods.py::test_a_read_with_pre_n_held_high_fails_both_rows``
       at tt_27, ff_125 and fs_125 on both kits (expected to fail on sky130A at the two hot
       corners).
   * - R4
     - In the plan's schematic probe, sky130A write margin at fs, -40 C was 53 mV with
       minimum-length pull-ups, below the 80 mV row.
     - high
     - ``frieze_tile/sizing.py`` sweeps the schematic at all fifteen corners of each kit. The
       pull-ups were first lengthened (run sizing-sky130A-2026-12-24). The write-to-read rule of
       D1 brought them back to the least length, and the write margin now rests on wider access
       devices. With the sizes that M2 led to (AX 2.30 um against PU 2.60/0.15 um and PD
       0.63 um) the schematic's worst write margin is 139.2 mV at fs, 125 C in run
       sizing-sky130A-mismatch-2 (150.0 mV with the earlier AX 1.73 um and PU 1.05/0.15 um), with
       hold SNM and DRV measured again at every corner of their rows.
     - The bitcell sizing report (``doc/sizing.md``); signoff's write_margin row at all fifteen
       corners on the extracted tile, on both kits.
   * - R5
     - CI would exceed its time budget on a 2-core machine.
     - high
     - Each signoff run is measured and recorded, and faults rebuild only the cells they touch.
       The pattern bench on the extracted 16x16 array is one ngspice run with one thread and the
       KLU solver at each of its three corners. Its sky130A runs first spent about 210 s setting
       up the netlist before the first time step, because the kit's init file was not beside the
       deck (run pattern-prof). With it, a whole run alone on one core took 138 to 182 s on
       sky130A and 107 to 134 s on ihp-sg13g2 (run pattern-2), and 265 to 285 s and 183 to 190 s
       in signoff run so-13, with both kits on two cores.
     - ``doc/ci_budget.md``.
   * - R6
     - CI would pass when one kit's signoff run died without a verdict.
     - high
     - ``tools/signoff-all`` waits for each run by its process id under a time-out and accepts
       only exit 0 with a last line of SIGNOFF PASS or SIGNOFF OPEN.
     - Run r6-kill (2026-12-24): ``tools/signoff-all`` on both configurations, with the
       sram8t_sg13g2 signoff process killed by its id 4 s after its start. sram8t_sky130 ended
       SIGNOFF OPEN; sram8t_sg13g2 was reported as failed (exit 143) and signoff-all exited 1, so
       ``make test`` and CI fail. A time-out (SIGNOFF_TIMEOUT=2) and a missing configuration also
       exit 1. Run r6 (2026-12-25): ``bash .ci/run`` on a fresh clone of commit 2a8bf66 with an
       empty HOME, with the sram8t_sky130 signoff process sent SIGTERM by its id about a minute
       after its start. signoff-all reported sram8t_sky130 as failed (exit 143) while
       sram8t_sg13g2 ended SIGNOFF OPEN, and .ci/run exited 2.
   * - R7
     - The tap and dummy checks passed on an empty build folder, and a crash counted as a catch.
     - high
     - The own checks read an explicit list of GDS files and exit 2 when they cannot run.
     - ``tests/test_ties.py`` for the tie check and ``tests/test_taps.py`` for the tap and dummy
       check (planted layouts just inside and just past D, a missing side of dummies, a missing
       and a garbled GDS); ``make taps`` on every built array and column; the fault
       tap_strip_deleted on both kits.
   * - R8
     - access_min_width could count as caught by an fs corner alone.
     - medium
     - The fault access_min_width is in both signoff configurations, and a project test reads
       the failing corners of its own run and requires an ss corner among them. With the sizes
       of run sizing-sky130A-mismatch-2 the write rests on a wide access device (AX 2.30 um
       against PU 2.60/0.15 um), and in the fault's own run (so-15) AX at the least width fails
       write margin at seven corners on sky130A, from -112.9 mV at fs_125 to 53.6 mV at ss_27,
       with -31.0 mV at ss_125, so the fault is caught there with an ss corner (with the sizes of
       release 1 it failed at four corners in run so-10). On ihp-sg13g2 it still leaves
       108.3 mV at sf_m40 and 139.5 mV at ss_m40 (so-10 and so-14), so it is a listed miss
       there, and the design is not weakened to catch it.
     - ``tests/after_signoff/test_second_methods.py::test_access_min_width_fails_at_an_ss_corner``
       (passes on sky130A, expected to fail on ihp-sg13g2, listed);
       ``sram8t_sg13g2:faults:access_min_width`` in ``signoff/pending``.
   * - R9
     - A wrong SNM deck would go unseen if the SNM function were tested only on ideal curves.
     - medium
     - Hold SNM of the extracted tile at tt_27 is compared with the SNM of the schematic found
       by two equal noise sources in the latch loop, stepped until the cell flips. The SNM
       function itself is tested on piecewise-linear curves with known squares.
     - ``tests/after_signoff/test_second_methods.py::test_hold_snm_against_noise_sources``
       (within 10%, both kits), run by ``make test`` after signoff; ``tests/test_measure.py``.
   * - R10
     - Hold power taken as supply current only is off by a factor of VDD and leaves out bitline
       leakage.
     - low
     - hold.leakage_nw is VDD times the current from VDD and from WBL, WBLB and RBL held at
       VDD, for the worse stored value. The hold bench prints the four currents as well.
     - ``tests/after_signoff/test_second_methods.py::test_leakage_power_against_the_printed_currents``
       (both kits, tt_27).
   * - R11
     - The access time was taken only with the neighbour pattern that leaks most.
     - low
     - The access bench reads a 0 with the 15 other live cells storing 1 (least leakage into RBL)
       and storing 0 (most leakage) and prints the slower time. A 1 is read with the neighbours
       storing 0.
     - The access bench at all fifteen corners of both kits (run so-12);
       ``tests/test_access.py::test_the_slower_zero_read_is_printed_in_either_order``.
   * - S1
     - Arrays with 9, 11, 13 or 15 rows are accepted by the build, but every listed array has an
       even row count. Rows are mirrored in y, so an odd count ends on an unmirrored row, and that
       top edge would never be seen by DRC or LVS.
     - medium
     - sram8t_array_13x9 is listed in both signoff configurations beside the 8x8, 12x8 and 16x16
       arrays, so an odd row count and an odd column count are signed off. Every row of an array,
       the dummy rows and the precharge row included, continues the alternation of
       orientations, so the precharge row always meets the rail and well of the row below it.
     - signoff drc, lvs and pex of sram8t_array_13x9 on both kits; ``make taps``;
       ``tests/test_array.py::test_odd_rows_and_columns_build``.
   * - S2
     - Holding both write bitlines of a column high while WWL is high does not mask a write. It
       puts those cells in a 6T read disturb, which no row bounds and the sizing does not limit.
     - medium
     - The README's port table states that WWL writes the whole row and needs complementary
       bitlines in every column. The Verilog model stores X in such a cell, and the datasheets
       state the rule in their operation section. A schematic study (15 corners, no mismatch, in
       ``doc/masked_write.md``) found a read-disturb SNM of only 47 mV on ihp-sg13g2 at ff, 125 C
       and 105 mV on sky130A at its worst corner with the earlier sizes (run masked-1), 57 mV
       and 138 mV with those of release 1 (run masked-3), and 57 mV and 137 mV with the
       present ones (run masked-4), so the case holds.
     - ``tests/test_verilog.py::test_bitlines_that_are_not_complementary_store_x``;
       ``doc/datasheet_<kit>.md``.
   * - S3
     - RBL has no keeper, and no longest time from precharge release to the read is given, so
       the read_rbl_before_rwl row passes with any short wait while a slow clock reads every
       stored 1 as 0.
     - high
     - Rule for the access bench, the datasheet and the Verilog model: a longest time from PRE_N
       release to the end of a read, used as the bench's wait at every corner, reading a 1 as
       well. From the read bench at ff_125 on ihp-sg13g2 (ci-6), one cell leaks 1.75 nA into
       RBL, so 15 cells on about 11 fF of RBL (16 times the extracted tile's coupling to RBL
       and an estimate of its junction) droop it by about 2.4 mV per ns, and a stored 1 reads
       as 0 after roughly 310 ns.
     - The design's rule is a longest time of 50 ns from PRE_N release to the end of a read on
       both kits (``designs/<kit>.toml``), so the access bench waits 45 ns from the release
       before RWL rises and reads a stored 1 with the leakiest neighbours, at all fifteen
       corners. In run so-12 the lowest RBL before RWL was 862 mV on sky130A and 713 mV on
       ihp-sg13g2, both at ff, 125 C, against the row's 50 mV. The Verilog model returns X for
       a read whose RWL rises more than read_end_max_ns less the read_access limit after PRE_N
       rose (``tests/test_verilog.py::test_longest_wait_from_precharge_to_read``). The
       datasheets state the rule with the corner that sets it.
   * - D1
     - On the extracted sky130A column a write of 0 left QB at 0.06 to 0.18 V when WWL fell, and
       the 0.42/0.30 um pull-up took tens of ns to raise it at the cold corners with a slow pfet,
       so a read soon after the write saw a weak or wrong value. The 64 us ramp of the write
       bench could not see it.
     - high
     - The write-to-read time is a timing rule of the design (25 ns on sky130A, 2 ns on
       ihp-sg13g2, in ``designs/<kit>.toml``). ``frieze_tile/sizing.py`` chooses the core of
       least bitcell area whose write settles within 80% of it on the candidate's own
       extracted tile at every corner, and which holds both values at 90% of the DRV limit.
       Three sky130A runs led there. In run sizing-sky130A-try1 a 20 ns rule was met by no
       candidate (at sf, -40 C the 0.84/0.15 um pull-up settled in 19.0 ns and the 1.05/0.15 um
       one in 17.3 ns, against 16 ns, and 1.26/0.15 um pull-ups kept at most 114.9 mV of write
       margin, below the floor of 120 mV). Run sizing-sky130A-try2, with the 25 ns rule, chose
       PU 0.84/0.15 um with PD 0.42 um, whose DRV was 0.429 V at fs, 27 C in signoff run so-9,
       above 0.40 V. The same run found poly.2 in the column and the arrays, where the wider
       pull-ups of two mirrored rows brought their gate ends within 0.10 um, so the floorplan
       now keeps half the poly spacing beyond each pfet gate. Run sizing-sky130A-2026-12-25,
       with the DRV screen, chose PU 1.05/0.15 um, PD 0.84 um and AX 1.73 um, which settle in
       18.95 ns at sf, -40 C (with PD 0.84 um the 0.84/0.15 um pull-up took 20.8 ns). Under
       mismatch that pull-up settled 8 of 40 writes late (M2), and run sizing-sky130A-mismatch-2
       chose PU 2.60/0.15 um, PD 0.63 um and AX 2.30 um, which settle in 14.16 ns at sf, -40 C.
       On ihp-sg13g2 runs sizing-ihp-sg13g2-2026-12-25 and sizing-ihp-sg13g2-mismatch chose PU
       0.15/0.13 um, which settles in 0.16 ns.
     - The row write_settle of both signoff configurations, at all fifteen corners on the
       extracted tile (run so-10); ``tests/test_dynamic_benches.py`` and
       ``tests/test_dynamic_measure.py`` for the measurement;
       ``tests/after_signoff/test_second_methods.py::test_write_settle_against_ngspice_measures``
       at tt_27 and at the slowest corner. The access bench writes through the ports at the
       rule's timing and prints QB of the read cell when RWL rises (run so-12). The pattern
       bench reads row 15 of the extracted 16x16 array the write-to-read time after its write,
       and read every bit right at tt_27, ss_m40 and ff_125 on both kits (run so-13).
   * - D2
     - The read stack was sized on 16 RDA drains alone, so the estimate left out the RBL wire,
       the dummies, the precharge drain and the slow tail of the discharge, and the extracted
       sky130A column read in 5.35 ns at fs, -40 C.
     - high
     - The read stack is sized on the candidate's own extracted sram8t_col16 by the integral of
       C dV / I from VDD to 50 mV, with I(V) from a DC sweep of RBL and C(V) from small-signal
       analyses of RBL, so that the wire, all 18 read-stack drains and the precharge drain are
       counted, aiming at 4 ns at the slowest corner. Since M1 the read stack is also drawn
       under mismatch. RDG and RDA are 1.93/0.30 um on sky130A (3.69 ns at fs, -40 C in run
       sizing-sky130A-mismatch-2; 1.76/0.15 um and 3.98 ns before) and stay 0.15/0.13 um on
       ihp-sg13g2 (2.23 ns at ss, -40 C in run sizing-ihp-sg13g2-mismatch).
     - The row read_access on the access bench at all fifteen corners: 3.95 ns at fs, -40 C on
       sky130A (run so-15) and 2.36 ns at ss, -40 C on ihp-sg13g2 (run so-14), with QB of the
       read cell printed at RWL.
       ``tests/after_signoff/test_second_methods.py::test_read_access_against_c_dv_over_i``
       compares the read with the least leaky neighbours at tt_27 with C dV / I on the same
       netlist, within 25%.
   * - D3
     - The precharge pfet had the pull-up's width, and from 0 V it restored RBL to within
       10 mV of VDD in 41 ns at ss, -40 C and 168 ns at sf, -40 C on sky130A.
     - high
     - The least PRE_N low time is a timing rule (4 ns on sky130A, 2 ns on ihp-sg13g2) and the
       precharge pfet is a sized device of its own. On sky130A it is the low-threshold pfet
       (sky130_fd_pr__pfet_01v8_lvt at 0.35 um), because in a probe on the extracted column of
       commit d66e10c at sf, -40 C even 80 um of standard pfet beside the precharge took
       6.8 ns, while 2 um of the low-threshold pfet took 2.2 ns. Sizing chose three fingers of
       0.60 um (3.14 ns at sf, -40 C) on sky130A, four fingers of 0.60 um (2.71 ns) since run
       sizing-sky130A-mismatch-2, and two fingers of 0.15 um of sg13_lv_pmos
       (1.35 ns at ss, -40 C) on ihp-sg13g2.
     - The row precharge_time of both signoff configurations at all fifteen corners on the
       extracted column (run so-10);
       ``tests/after_signoff/test_second_methods.py::test_precharge_time_against_c_dv_over_i``
       at tt_27. R3's case with PRE_N held high is the access bench's own (see R3): it fails
       both read rows at every corner except sky130A ff, 125 C and fs, 125 C, where the off
       precharge pfets charge RBL (run held-off-2, a listed miss).
   * - D4
     - Signoff's models group simulates every bit of every delay table and every pin
       capacitance again, so it takes about 45 minutes a corner for sram8t_col16 on a shared
       machine (run models-1), and days for the four arrays at fifteen corners of two kits.
       A read arc characterised from a RBL set to VDD by ``.ic`` was 50 ps (5.6%) faster at
       tt_27 on sky130A than the same read after a precharge through PRE_N, because PRE_N
       rising lifts RBL above VDD through the precharge pfet's gate overlap. A Liberty that
       held a discharged RBL at 0 until the next precharge was wrong at ff_125 on sky130A,
       where leakage lifts the floating RBL by 0.097 V within 4.6 ns (run models-2).
     - high
     - Every read is characterised after a precharge through PRE_N, with RWL rising 3 ns
       after the release, where the arc lies within 4.5% of reads 0.1 ns and 45 ns after it at
       ff_125 on sky130A (run read-wait-1), and every precharge after a read's RWL has fallen.
       The arrays are characterised on slices of their row count (L1), and their pin
       capacitances and leakage on the whole array (run liberty-12, all fifteen corners of both
       kits). RBL is a three-state output that holds its precharge until a read is over and
       then floats, in the Liberty and the Verilog model alike. The models
       configurations of the column run by ``make models`` outside CI. Signoff's leakage item
       does not finish on sky130A, so ``make liberty-check`` compares the column's leakage, its
       precharge arc and its setup and hold times with fresh ngspice runs at tt_27, ss_m40 and
       ff_125 in CI, and ``make liberty-arrays`` compares each array's Liberty with fresh runs
       on the whole array. What signoff cannot judge is listed in ``signoff/pending``.
     - ``make models`` (runs models-4 and models-5: SIGNOFF OPEN on both kits, every arcs
       item passed on ihp-sg13g2, and on sky130A every item but the leakage runs, which is a
       'tool:' row; the logic at ff_125 on sky130A met with the three-state RBL);
       ``make liberty-check`` in ``make test``; ``make liberty-arrays`` (run liberty-arrays-4);
       ``tests/test_liberty.py``,
       ``tests/test_leakage.py`` and ``tests/test_verilog.py``; runs compare-1 and compare-2.
   * - D5
     - The dummies on RBL had no labelled storage nets and no defined state at power-up.
     - medium
     - Each dummy has QB and its wordlines strapped to VSS by one strap in its drawing and in
       its schematic, so that it stores a 1 and its read stack is off.
     - signoff lvs of sram8t_dummy, the column and the arrays on both kits (run so-10);
       ``tests/test_dummy.py``.
   * - M1
     - With mismatch at fs, -40 C the extracted sky130A column read in 6.827, 5.898 and
       5.051 ns at 3 of 40 fixed seeds (mean 4.228 ns, sigma 0.671 ns) against the 5 ns
       read_access limit (run crossings-1). The 1.76/0.15 um read stack ran about 50 mV above
       threshold there, and the nfet of the least length carries about three times the
       threshold mismatch of one of 0.30 um.
     - high
     - The sizing draws each read stack that meets 4 ns at every corner over the 40 seeds at
       its slowest corner, at every length of its search, and asks the mean plus four standard
       deviations of C dV / I and the slowest seed to stay within 4.5 ns. Run
       sizing-sky130A-mismatch, stopped in its final stage by the end of its session and
       without a report, found in its log no 0.15 um read stack up to 2.5 um that met the
       draw. Run sizing-sky130A-mismatch-2 searched 0.30 um only and chose RDG and RDA of
       1.93/0.30 um: 3.69 ns without mismatch, mean 3.72 ns, sigma 0.16 ns, mean plus four
       sigma 4.36 ns and slowest seed 4.05 ns (seed 17). Draws of 40 seeds are noisy: in the
       same run 1.87 um met the draw and 1.88 um did not (mean plus four sigma 4.36 against
       4.64 ns).
     - The row read_access_mismatch of ``signoff/sram8t_sky130.toml``, the access bench at
       fs_m40 on the extracted column with each of the 40 samples held to 5 ns: slowest
       4.320 ns (sample 17), mean 3.970 ns, sigma 0.169 ns (run so-15). The crossings study
       (run crossings-2).
       ``tests/after_signoff/test_second_methods.py::test_the_sizing_read_draw_against_the_slowest_access_sample``
       compares the slowest sample with the sizing's C dV / I under the same seed.
   * - M2
     - With mismatch at sf, -40 C 8 of 40 writes on the extracted sky130A tile settled later
       than the 25 ns write-to-read time, the worst in 36.03 ns (seed 18; mean 20.69 ns,
       sigma 6.52 ns; run crossings-1). After a write of 0 only the pull-up raises QB, and the
       standard pfet carries about 0.7 uA per um there.
     - high
     - Each core candidate whose write settles within 20 ns at every corner is drawn over the 40
       seeds at its slowest corner, and the one of least area whose mean plus three standard
       deviations and slowest seed stay within 25 ns is chosen. In run
       sizing-sky130A-mismatch-2 PU 1.05/0.15 um settled in 22.6 to 23.7 ns without mismatch,
       PU 2.10/0.15 um gave 27.62 and 28.68 ns at mean plus three sigma, and PU 2.60/0.15 um
       with PD 0.63 um and AX 2.30 um was chosen: 14.16 ns without mismatch, mean 14.65 ns,
       sigma 3.03 ns, mean plus three sigma 23.73 ns, slowest 23.11 ns (seed 4). The bitcell
       keeps the kit's standard devices. Against the sizes of release 1 the schematic's worst
       hold SNM fell from 254.1 to 231.1 mV and write margin from 150.0 to 139.2 mV (both at
       fs, 125 C), DRV rose from 0.333 to 0.350 V (fs, 27 C), and the bitcell grew from
       23.31 to 36.93 um2. The write pulse and a shorter settle criterion were not needed.
     - The row write_settle_mismatch of both signoff configurations, each of 40 samples held to
       the write-to-read time at the kit's slowest corner: on sky130A at sf_m40 slowest
       23.11 ns (sample 4), mean 14.65 ns, sigma 3.03 ns (run so-15). The crossings study
       (run crossings-2).
       ``tests/after_signoff/test_second_methods.py::test_the_sizing_draw_repeats_the_slowest_settle_sample``
       runs the slowest sample again under the sizing's header for its seed.
   * - L1
     - The arrays' Liberty was first characterised on a column of their row count between two
       dummy columns. In every array the columns beside a tap strip have the strip's VDD strap
       beside their RBL, 10.6 fF against 2.8 fF of the next column's WBL on sky130A (22.7
       against 19.0 fF of RBL wiring on 16 rows, in the extracted netlists of run liberty-9),
       so on sram8t_array_16x16 at tt_27 the tables
       of their read lay 5.8% (sky130A) and 7.7% (ihp-sg13g2) and those of their precharge 9.1%
       and 8.1% below fresh runs on the whole array (run liberty-arrays-2). sram8t_col16, on which the access and precharge rows
       of the specification are measured, has the lighter RBL of a column beside a dummy.
     - medium
     - The arrays are characterised on slices (sram8t_slice_8 to _16), two live columns with a
       tap strip between them, whose first live column has the strap beside its RBL (22.75
       against 22.74 fF of RBL wiring on sky130A, run liberty-10), and ``make liberty-arrays``
       compares the
       column beside a tap strip nearest the middle of each array (run liberty-arrays-4). The
       access and precharge rows stay on sram8t_col16 in this release, so they are measured on
       a lighter RBL than the arrays' slowest columns. By the Liberty tables at the smallest
       load on sky130A, those columns read 7.0% slower than the column at fs_m40 and precharge
       8.1% slower at sf_m40 (run liberty-11). Scaled so, the slowest read under
       mismatch (4.32 ns, so-15) would take about 4.6 ns against 5 ns, and the precharge
       (2.71 ns, so-15) about 2.9 ns against 4 ns. This is an estimate, and no bench was run
       on a slice.
     - ``make liberty-arrays`` (run liberty-arrays-4); signoff drc, lvs and pex of the slices;
       ``make taps`` and ``make ihp-rules`` on them;
       ``tests/test_liberty.py::test_the_sampled_column_has_a_tap_strip_beside_its_rbl``.
   * - L2
     - Setup and hold were each searched with the other held ideal, so data meeting both was not
       written.
     - high
     - The hold is searched with the data arriving at the setup (run liberty-12).
     - Hold rows of ``compare --unjudged`` (``make liberty-check``).
   * - L3
     - Datasheets gave sram8t_col16's read figures as the array's, and no RBL load for the read
       access limit.
     - low
     - Those rows name sram8t_col16 and an unloaded RBL; the Liberty times the array's columns.
     - ``tests/test_datasheet.py``.
   * - V1
     - A foot sized at ff 125 C for a 10% drop holds RGND at 37 mV when a row of 32 zeros is read
       at sky130A fs -40 C, where a 45 mV rise alone halves the read stack's current. A column
       with one cell a row cannot show this, and a capacitance-only extraction leaves out the
       drop along RGND.
     - high
     - The foot is sized at every corner on the read of a whole row of zeros with the RGND
       wire's resistance counted, against the read time and not the drop (run foot-sizing-2),
       and drawn at those sizes, with the low-threshold devices on sky130A.
       sram8t_vcg_array_16x16 is extracted with resistance, and its access bench reads a whole
       row of zeros in every column at once and prints RGND at the far end of the row. In run
       vcg-access-5 that RGND stayed at 5.5 mV or less on sky130A at the five corners of the
       read rows, and in run vcg-access-6 within 2.9 mV on ihp-sg13g2. The read then
       meets the 5 ns limit on ihp-sg13g2 at all five corners (3.289 ns at ss_m40) but misses
       it on sky130A at ss_m40 (6.200 ns) and fs_m40 (6.117 ns), where the foot is no longer
       the limit (G1, G2). The access bench is not in the configurations, because one read of
       the rc-extracted array takes minutes.
     - ``doc/foot_sizing.md`` and ``tests/test_foot.py``; ``frieze_tile.benches.vcg_access``
       with ``tests/test_vcg_access.py``; runs vcg-access-5 and vcg-access-6; the rows
       read_access and read_rbl_before_rwl of both VCG configurations are listed in
       ``signoff/pending`` with these figures.
   * - G1
     - RGND stands at VDD until RWL rises, and its fall couples QB down by about 100 to 120 mV
       through the gate of RDG, which is on while the cell stores 0. QB returns through the
       pull-up, which is weak at the cold corners of sky130A, so a lone VCG cell on an ideal
       foot reads in 4.61 ns at ss_m40 against 3.38 ns for the same cell on VSS (run
       foot-sizing-2). No size of the foot recovers this. In the array, where RBL also carries
       its wire and the drains of 16 cells, the row of zeros reads in 5.98 to 6.20 ns at ss_m40
       on sky130A, with QB at 0.80 V at its lowest (run vcg-access-5).
     - high
     - The foot sizing takes the lone cell on an ideal foot as its reference and prints the
       cell on VSS beside it. FP is the low-threshold pfet at its own length on sky130A, which
       restores RGND within the least PRE_N low time. The read stack was examined by DC
       operating points of RDA and RDG in series (sky130_fd_pr__nfet_01v8, gates and RBL at
       0.9 V, ss at -40 C, run rstack-current-1 of ``studies/rstack_current.sp``). At 0.15 um
       instead of 0.30 um they carry only 8% more current, and at 2.30 um wide, the most that
       the row's height holds, 24% more, which would leave the read near the limit. The
       bitcell keeps the kit's standard devices, so the sky130A read at ss_m40 and fs_m40
       stays unmet.
     - ``doc/foot_sizing.md``; run vcg-access-5; the row read_access of sram8t_vcg_sky130 in
       ``signoff/pending``, with its best figure.
   * - G2
     - The foot's sources reached the VSS port of the VCG array only through the guard ring's
       local interconnect, 220 ohm on sky130A in the extracted array of run vcg-access-3, so the
       row's read current raised RGND by 17.8 mV at tt_27 in that run.
     - high
     - VSS straps run down the foot column and join every VSS rail of the array at each even
       row boundary, and the array's VSS pin lies on the middle strap. The path fell to 8.65 ohm
       on sky130A, and RGND of the row of zeros at tt_27 to 5.4 mV, with the read at 3.711 ns
       against 4.823 ns (runs vcg-access-4 and vcg-access-5).
     - ``tests/test_vcg_array.py::test_vss_straps_at_the_feet_join_every_vss_rail``; runs
       vcg-access-3 and vcg-access-5.
