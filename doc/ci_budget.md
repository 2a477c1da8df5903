# CI budget

The plan allows 60 minutes for a whole CI run on the machine that runs it (eight cores today),
and the same run on two cores must stay under 110 minutes (architecture, "Budget of the second
release"). Each kit's signoff run has a time-out of 50 minutes in `tools/signoff-all`. This page
records the measured times. In this release each kit's signoff run judges 13 cells in DRC, LVS
and extraction (the six cells of the tile, the precharge and dummy cells, the column and four
arrays), runs the hold, write, read and drv benches at their corners with 40 mismatch samples
for the hold and write rows, the settle bench on the tile and the precharge and access benches
on the column at all fifteen corners, the settle bench under mismatch (40 samples) at the
kit's slowest settle corner and, on sky130A, the access bench under mismatch (40 samples) at
fs_m40, runs the pattern bench on the 16x16 array at tt_27, ss_m40 and ff_125, compares the
committed views with the ones just built, and plants six faults.

## Mismatch rows of the timing benches

Issue 19 mended the sky130A read at fs_m40 and write settle at sf_m40 under mismatch, and both
cases are now rows of the project's own configurations (README, "Specification"): every one of
40 fixed-seed samples must hold. Their cost was measured in run so-15 on the 8-core machine
(sky130A alone, with run crossings-2 on four of the cores): the access bench took 15 to 33 s a
run, 1219 s for its 55 runs (15 corners and 40 samples), and the settle bench 2 to 5 s a run,
166 s for 55. On ihp-sg13g2 the settle bench took 2 to 5 s a run (179 s for 55, run so-14).

The read under mismatch on ihp-sg13g2 is not a row. It is not a case that the issue mended: it
met 5 ns at every crossing (slowest sample 3.294 ns at ss_m40, run crossings-1), and the
sizing's draw gives 3.55 ns at the mean plus four standard deviations of C dV / I (run
sizing-ihp-sg13g2-mismatch). The ihp-sg13g2 access bench took 36 to 84 s a run in run so-14,
on a machine loaded about twice over, so 40 samples would add roughly half an hour of one core
to every CI run. That time is kept for the two configurations a kit that the second release
adds, and the case stays in the corner crossings study.

## Runs on a project folder over 3 GB

Signoff's faults group copies the project for each fault. When the project folder is over 3 GB
it leaves built files of over 1 MB out of the copies and runs each group that a fault must fail
(drc, lvs, spec) again on a clean copy, one process at a time, instead of reusing the run's own
results. Run so-14 (both kits, `make signoff` in the working folder, 2026-12-25) met this: the
working folder held 8 GB of sizing and study output, so the faults group of sram8t_sg13g2 took
1934 s, 1373 s of it the clean spec run, and sram8t_sky130 was stopped by the 50-minute time-out
of `tools/signoff-all` (exit 124) while its clean spec run was still in the access samples; its
own spec group had passed every row. With the output moved out of the folder (1.4 GB), run so-15
judged sram8t_sky130 whole in 9 min 13 s with a faults group of 231 s. A CI clone holds only
what CI builds, far below 3 GB.

## Liberty and the models group

Each kit has two configurations of kind models. The first (`signoff/<config>_lib.toml`) judges
sram8t_col16 at tt_27, ss_m40 and ff_125 and runs by `make models`, outside CI, under the same
verdict rules as the analog runs and a time-out of 20000 s. The whole one
(`signoff/<config>_lib_all.toml`) lists every cell at every corner and is not run. The runs of
this issue were made on the 8-core machine with the cores that each command names, while the
other cores carried other runs of this list.

| run | what was run | result |
|---|---|---|
| liberty-8 | `python -m frieze_tile.liberty characterise --kit KIT --cells sram8t_col16,sram8t_array_8x8,sram8t_array_12x8,sram8t_array_13x9,sram8t_array_16x16 --corners all --run liberty-8 --jobs 4`, both kits at once. sky130A was stopped after 43 minutes and resumed with `--jobs 6` from its kept results | ihp-sg13g2 in 40 minutes and 10201 s of ngspice, sky130A in 77 minutes and about 17300 s |
| read-wait-1 | `python -m frieze_tile.studies.read_wait --kit KIT --corner ff_125 --waits 0.1,1,2,3,5,8.5,20,45 --run read-wait-1`, one core | README, "Liberty views" |
| liberty-9 | the same as liberty-8 with the read arcs simulated again, RWL rising 3 ns after the precharge's release instead of 1 ns; every other result was copied from liberty-8 | 240 read arcs of both kits in 14 minutes on 8 cores |
| models-3 | `HOME=$(mktemp -d) SIGNOFF_TIMEOUT=20000 taskset -c 5-7 /usr/bin/time -v tools/signoff-all signoff/sram8t_sg13g2_lib.toml` with the Liberty of liberty-8, and the same for sram8t_sky130_lib on all eight cores | ihp-sg13g2: SIGNOFF OPEN in 16 min 41 s, 1992 s user CPU, peak 1.2 GB, every arcs item passed. sky130A: SIGNOFF FAIL in 16 min 19 s, peak 11.1 GB. Its read delays at ff_125 were 5.0 to 6.1% above ngspice, and five of its leakage processes were ended by the kernel for memory. A first start of it had been stopped by hand after its logic check, because the pending row of the ff_125 logic item had nothing left to cover |
| models-4 | `HOME=$(mktemp -d) SIGNOFF_TIMEOUT=20000 taskset -c 0,1 /usr/bin/time -v tools/signoff-all signoff/sram8t_sky130_lib.toml`, and the same on cores 2 to 4 for sram8t_sg13g2_lib, with the Liberty of liberty-9 | sky130A: SIGNOFF OPEN in 29 min 46 s, 2648 s user CPU, peak 11.1 GB. ihp-sg13g2: SIGNOFF OPEN in 13 min 23 s, 2045 s user CPU, peak 1.2 GB |
| liberty-arrays-1 | `python -m frieze_tile.liberty compare --sample` on the four arrays of both kits, on their middle column, with the Liberty of liberty-8 | stopped when the read wait was changed |
| liberty-arrays-2 | `make liberty-arrays`, one kit at a time on its own cores: `taskset -c 0-4 ... --kit sky130A --jobs 5` and `taskset -c 5-7 ... --kit ihp-sg13g2 --jobs 3`, on the middle column, with the Liberty of liberty-9 | sky130A in 16 min 40 s, 4034 s user CPU. ihp-sg13g2 was stopped in the fresh runs of sram8t_array_16x16 at ss_m40. See below |
| liberty-10 | the same as liberty-9 with the read arcs, precharge arc, setup and hold of the arrays simulated on the slices sram8t_slice_8 to _16 (`--jobs 5` on sky130A, `--jobs 3` on ihp-sg13g2); the column's results and the arrays' pin capacitances and leakage were copied from liberty-9 | 420 runs a kit, 11502 s of ngspice on sky130A and 9983 s on ihp-sg13g2, in 48 and 65 minutes |
| liberty-arrays-3 | the same as liberty-arrays-2 on the column beside a tap strip nearest the middle, with the Liberty of liberty-10 and fresh reads that wait the write-to-read time | stopped after sky130A's first three arrays: every read within 0.4%, the precharge delays 3.1 to 5.4% below the fresh runs |
| liberty-11 | the same as liberty-10 with the precharge arcs of the column and the slices simulated again after a read's RWL has fallen | 75 runs a kit, 1270 s of ngspice on sky130A and 1021 s on ihp-sg13g2, in 8 minutes on 8 cores |
| liberty-arrays-4 | the same as liberty-arrays-3 with the Liberty of liberty-11 | sky130A: all 96 comparisons passed in 20 min 42 s, 5009 s user CPU, peak 2.8 GB. ihp-sg13g2, run again from the start after the machine restarted in its first run, on cores 2 to 7 with `--jobs 6`: all 96 comparisons passed, every delay within 0.3% of the fresh runs, in 54 min 24 s, 6575 s user CPU, peak 0.73 GB |
| models-5 | the same as models-4 with the Liberty of liberty-11 | ihp-sg13g2: SIGNOFF OPEN, its logic check in 205 s and every arcs item passed (303 of 303, 827 s). The sky130A run was lost in its arcs group when the machine restarted |
| models-6 | the same as models-5, sky130A on cores 0 and 1 while liberty-arrays-4 ran on the other six with `--jobs 6`, then ihp-sg13g2 on cores 0 and 1. The sky130A run's processes had an OOM score adjustment of 1000, so that the kernel would end them before the runs beside them | sky130A: SIGNOFF OPEN in 30 min 16 s, 2751 s user CPU, peak 11.1 GB, arcs 300 of 303 items passed. Its leakage runs ended by the time-out at tt_27 and ff_125 and by the kernel for memory at ss_m40, the 'tool:' row. ihp-sg13g2: SIGNOFF OPEN in 20 min 30 s, 2164 s user CPU, peak 1.2 GB, logic 3 of 3 and arcs 303 of 303 passed. On both kits the liberty check is open only by the rows of the twelve corners that the configuration leaves out |
| window-check-1 | `python -m frieze_tile.liberty compare --unjudged --kit KIT --cells sram8t_col16 --corners tt_27,ss_m40,ff_125 --run window-check-1 --jobs 4` on the Liberty of liberty-11, both kits at once, with a first form of the hold check that widened a data window shorter than one edge about its middle | all twelve hold rows failed on both kits; every setup and precharge row passed |
| window-check-2 | the same with the hold check as committed (both windows of one edge that cover a shorter stated window), in a worktree of commit f4676bc with the new check copied in | all twelve hold rows failed |
| liberty-probe-1 | `characterise --kit sky130A --cells sram8t_col16 --corners tt_27 --run liberty-probe-1 --jobs 8` with the characteriser of liberty-11 on the present build | 263 s of ngspice; every entry equalled liberty-11 |
| liberty-probe-2 | `characterise` of sram8t_col16 at tt_27, ss_m40 and ff_125 on both kits, with the hold searched at the setup found with the data held | on sky130A at ss_m40 no hold was found below 0.4 ns, and on ihp-sg13g2 at tt_27 and ff_125 a window of one edge already wrote (README, "Liberty views") |
| liberty-probe-3 | the same with the characteriser as committed (`--jobs 4` a kit), then `compare --unjudged` on it | 21 results a kit; every setup and hold row passed, and every entry but the setups and holds equalled liberty-11 |
| liberty-12 | `python -m frieze_tile.liberty characterise --kit KIT --cells sram8t_col16,sram8t_array_8x8,sram8t_array_12x8,sram8t_array_13x9,sram8t_array_16x16 --corners all --run liberty-12 --jobs 4`, both kits at once from 05:45. Both were stopped after 42 minutes and resumed from their kept results with `--large-jobs 4`, because workers waited on the two large-job slots of the arrays' pin tasks; sky130A was stopped again after ihp-sg13g2 had ended and resumed with `--jobs 8` | 525 results a kit: ihp-sg13g2 24265 s of ngspice in 108 minutes, sky130A 34345 s in 138 minutes. Every entry but the setups and holds equals liberty-11 in all 150 files |
| liberty-check-12 | `compare --unjudged --corners tt_27,ss_m40,ff_125` and `compare --sample --cells sram8t_array_8x8 --corners tt_27` on the Liberty of liberty-12, both kits (`--jobs 6`), as `make liberty-check` runs them | every row passed on both kits |

Every figure of the column in liberty-8 equals that of the earlier runs (liberty-4 on
ihp-sg13g2, liberty-7 on sky130A) to the printed digit. The characteriser simulates each array's
read arcs, precharge arc, setup and hold on the slice of its row count and only the pin
capacitances and the leakage on the whole array. On sky130A the whole sram8t_array_16x16 took
5485 s of ngspice for its fifteen corners, 30 runs of which the leakage operating points (about
2.1 GB each) were the largest, against 1465 s for one corner of the 8x8 array when it was
characterised whole (run liberty-2).

Run liberty-arrays-2 found two faults of the first method. Its fresh reads came right after the
write of their 0, within the write-to-read time, so at ss_m40 on sky130A the tables lay 34 to
36% below them, the cell not having settled. And the middle column of sram8t_array_16x16 has a
tap strip beside its RBL, which the column that the arrays were characterised on did not, so at
tt_27 the tables of its read lay 5.8% (sky130A) and 7.7% (ihp-sg13g2) and those of its
precharge 9.1% and 8.1% below the fresh runs (design review L1). The precharge table of the 8x8
array's middle column, beside the next column's WBL, lay 5.8% below on sky130A. The slices and
the wait of the fresh reads mended both, and liberty-arrays-3 left a difference of 3 to 5% in
the precharge delay alone, which the earlier checks of the column had shown too (check-2:
2.5%). The fresh precharge follows a read whose RWL falls 50 ps before, and RWL falling kicks RBL
below 0 V, while the characteriser had started from RBL at 0 V. With the characteriser's
precharge following the fall of a read wordline as well (liberty-11), the precharge delays of
liberty-arrays-4 lie within 1% of the fresh runs.

In models-3 the sky130A read delays at ff_125 were 5.0 to 6.1% above signoff's ngspice at 19
grid points. Signoff's sequence raises RWL about 8.5 ns after PRE_N is released, the
characteriser did so 1 ns after, and at ff_125 on sky130A the overshoot that PRE_N's rise leaves
on RBL decays within a few ns (run read-wait-1, README). With the read arcs taken 3 ns after the
release (liberty-9), every read delay and slew passed in models-4.

The models group runs logic and arcs at the three corners. In models-4 the logic check took
327 s on sky130A and 227 s on ihp-sg13g2, and the arcs check 1785 s and 802 s. On ihp-sg13g2
the arcs check passed all 303 items, the leakage among them. On sky130A it passed 300 of 303,
and the three that failed are the leakage item's runs, one operating point of many copies of
the column for each corner. Each holds about 11 GB. At ff_125 it was ended by its 10-minute
time-out, and at tt_27 and ss_m40 the kernel ended it for memory while two of them ran at once
on the two cores. `signoff/pending` lists that item as a 'tool:' row, and
`python -m frieze_tile.liberty leakage` stands in for it in `make liberty-check`. The signoff
configuration of sky130A no longer sets `patience = 3`, since the item did not finish within
30 minutes either (models-measure-1). In models-3, on all eight cores, five such runs were
ended for memory, so a run of sram8t_sky130_lib needs two cores or fewer, or more than 24 GB.
Signoff's models group does not simulate the precharge arc, so the change of liberty-11 was
judged there only by the liberty and logic checks of models-5.

`make test` does not run the models configurations. The three corners of both kits take about
78 minutes of CPU (models-4), and the leakage runs of sky130A need 11 GB each. `make liberty-arrays`
took 5009 s of CPU on sky130A and 6575 s on ihp-sg13g2 (liberty-arrays-4), so it runs outside
`make test` too, and `make liberty-check` compares sram8t_array_8x8 at tt_27 in its place.

### Earlier runs

The runs below were made in the first Liberty issue on cores 4 to 7 of the 8-core machine while
other work shared them (load averages of 14 to 24), so their wall times are several times those
of an idle machine. The CPU time is the steadier figure.

| run | what was run | result |
|---|---|---|
| liberty-1 | `python -m frieze_tile.liberty characterise --kit KIT --cells sram8t_col16 --corners tt_27,ss_m40,ff_125 --run liberty-1 --jobs 6`, both kits | 271 to 414 s a corner |
| liberty-2 | the same for sram8t_array_8x8 at tt_27 on sky130A | 1465 s |
| liberty-3 | the same for the other twelve corners of the column, both kits | 55 to 629 s a corner. ihp-sg13g2 fs_27 failed, because a parallel run read the model header while it was being written (now written whole before any run starts) |
| liberty-4 | read arcs and capacitances again at every corner, with a precharge before each read (`--reuse liberty-1` or `--reuse liberty-3`), and ihp-sg13g2 fs_27 and fs_125 whole. The hold times of liberty-1 and liberty-3 had been written against the bitline edge that brings the value, and were moved to the edge that takes it away before they were reused | 146 to 365 s a corner |
| liberty-5 | read arcs and capacitances of sram8t_array_8x8 at tt_27 on sky130A again (`--reuse liberty-2`) | 674 s |
| liberty-6 | read arcs and capacitances of the column at sf_27 on sky130A again, because two processes of liberty-4 had written into its folder at once | 213 s |
| models-1 | `/usr/bin/time -v taskset -c 4-7 signoff run signoff/sram8t_sky130_lib.toml -v`, the column at tt_27 only, with the Liberty of liberty-1 | SIGNOFF FAIL in 44 min 43 s, 1347 s user and 28 s system CPU, peak memory 10.5 GB |
| compare-1 | `python -m frieze_tile.liberty compare --kit sky130A --corners tt_27 --run compare-1 --jobs 4`, with reads in the fresh runs that had no precharge | 8 of 17 read delays 5.2 to 6.4% above the fresh runs and the other 9 3.1 to 4.5% above, every slew within 0.1%, the four constraints as expected, 394 s CPU |
| compare-2 | the same after the fresh reads were given a precharge through PRE_N | every delay and slew within 0.1% but the precharge delay (3.1% below the fresh run), the four constraints as expected, 460 s CPU, 15 min 26 s |
| models-2 | `SIGNOFF_TIMEOUT=20000 /usr/bin/time -v taskset -c 4-7 tools/signoff-all signoff/sram8t_sky130_lib.toml signoff/sram8t_sg13g2_lib.toml`, the CI configurations of both kits in parallel, with the Liberty of liberty-4 | stopped by hand in the arcs check, see below |
| check-1 | `python -m frieze_tile.liberty compare --unjudged --kit KIT --corners tt_27,ss_m40,ff_125 --run check-1 --jobs 2`, both kits in parallel, which is `make liberty-check` | ihp-sg13g2 passed at all three corners in 206 s CPU (13 min 33 s). sky130A passed at tt_27 and ss_m40 and stopped at ff_125, where RBL had risen to 23 mV in the 1 ns between RWL falling and PRE_N falling (367 s CPU, 24 min 21 s) |
| check-2 | the same at ff_125 on sky130A, with PRE_N falling 50 ps after RWL is low | passed, the precharge delay 2.5% below the fresh run |
| models-measure-1 | `HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v signoff run signoff/measure_sky130_lib.toml`, a copy of `signoff/sram8t_sky130_lib.toml` with the lib of tt_27 only, on cores kept free of other work | SIGNOFF FAIL in 46 min 15 s, 2971 s CPU, peak memory 11 GB. logic passed, arcs 100 of 101 items passed, the leakage operating point timed out after 30 minutes |

In models-1 the groups took: liberty 26 s, logic 740 s (300 steps of sampled input vectors on
the extracted column), arcs 2682 s. The arcs check ran about 212 transients of 8 ns for the
capacitances of every bit, about 126 of 44 ns for the read delays of every bit, and one
operating point of many copies of the column for the leakage states, which did not finish
within its 10 minutes. The configurations therefore set `patience = 3`. The peak of 10.5 GB
came from one ngspice process of that run.

In models-2 both CI configurations ran at once on the shared cores. Each passed lock, and its
liberty check passed every item at tt_27, ss_m40 and ff_125 (OpenSTA, Yosys, conditions, pins,
tables and senses) in 127 s on sky130A and 111 s on ihp-sg13g2, and failed only the items
CORNER/present of the twelve corners that carry no lib, which `signoff/pending` lists. The
logic check passed all three corners on ihp-sg13g2 in 946 s and two of three on sky130A in
921 s. At ff_125 on sky130A 3 of 300 sampled steps differ, because a discharged RBL floating
between reads rose to 0.097 V, just past the band of 10% of the supply (a listed tool row).
The arcs check of models-2 was stopped by hand after 52 min 25 s of the run (5848 s user CPU),
with no arcs verdict. By then it had simulated the capacitances at all six corners and was in
the leakage operating points, which hold many copies of the column in one deck. The three on
sky130A had grown to 4.8, 6.1 and 7.0 GB and the three on ihp-sg13g2 to 1.2 GB each, and the
machine's 23 GB were full, so the run was ended to protect the other work on it. In CI the two
models runs would meet the same peak beside the two analog runs on a machine of 24 GB.

Scaled from models-1, one corner of the column costs the models group about 1,400 s of CPU
time, so the three corners of both kits need about 8,400 s, or 70 minutes of both cores of the
CI machine on their own. Run models-measure-1 settled it on two cores kept free of other work
(`taskset -c 0,1 signoff run` on a copy of the sky130A configuration that gives a lib for tt_27
only). It took 46 min 15 s and 2971 s of CPU time, with a peak of 11 GB. Its logic check passed
in 136 s, and its arcs check passed 100 of 101 items (the capacitances, the read delays and the
slews of every bit) in about 6.5 minutes of both cores. The last item, the leakage operating
point of many copies of the column in one deck, did not finish within its 30 minutes
(`patience = 3`) and failed the run. One corner of the column on one kit therefore needs more
than 40 minutes of the two cores, and the six corners of the two configurations several hours,
beside the analog signoff runs of about 35 minutes (ci-11). So the models configurations are not
part of `make test`. They run by `make models`, and `make liberty-check` runs in CI in their
place for the arcs and constraints that the models group does not simulate.

The design review estimated 39 hours for the 16x16 array at fifteen corners. The
characteriser took 1465 s for sram8t_array_8x8 at one corner against 414 s for the column in
the same period. The models group was not run on an array. Its arcs check simulates every bit,
and the 8x8 array has 64 read arcs against the column's 16 (the 16x16 array 256), so at the
rate of models-1 the whole configuration with the four arrays at fifteen corners of two kits
would take days on this machine. It was not run whole, and what it has not judged is listed
in `signoff/pending`.

## The VCG configurations

`make signoff` runs signoff/sram8t_vcg_sky130.toml and sram8t_vcg_sg13g2.toml after the
release-1 configurations, in a second call of `tools/signoff-all`, so that each run keeps the
cores and the 50-minute time-out that it was measured with. They judge the VCG cells and
sram8t_vcg_array_16x16 in DRC, LVS and extraction, the array with resistance, and run the hold,
write, read, drv and settle benches on the VCG tile at every corner, with 40 mismatch samples
for hold_snm_mismatch and write_margin_mismatch. Run vcg-so-1 (both configurations of commit
3436f58 at once, `taskset -c 4,5,7`, beside other one-core work) took 6 min 10 s and 1065 s of
user CPU, with a peak of 0.45 GB. Its largest items were the spec groups (369 s on sky130A and
339 s on ihp-sg13g2) and the extraction (96 and 81 s).

The access bench of the VCG array is not in the configurations. One read of the rc-extracted
array took 224 to 321 s on ihp-sg13g2 and 436 to 852 s on sky130A on one core, three reads at
a time on three cores a kit (run vcg-access-2, `python -m frieze_tile.studies.vcg_access` at the
five corners of the locked rows). The five corners need two reads each, about 43 minutes of one
core on ihp-sg13g2 and 103 minutes on sky130A, which the two-core budget of 110 minutes cannot
hold beside release 1 (ci-17 took 38 minutes). Without a shunt at every node the sky130A
operating point took 12 minutes, and writing the cells through the ports instead of `.ic` made
each read longer than 12 minutes on both kits, so both trials were stopped. With the drawn foot
and the VSS straps, a read took 550 to 657 s on sky130A (run vcg-access-5, three at a time) and
282 to 334 s on ihp-sg13g2 (run vcg-access-6, three at a time), about 98 and 50 minutes of one
core for the ten reads, beside other work on all eight cores.

The precharge bench of the VCG array runs in the configurations at one corner a kit, the
slowest of the five corners of the read rows in run vcg-precharge-1 (`python -m
frieze_tile.studies.vcg_precharge`, one corner at a time a kit, beside other work on all eight
cores). There one run took 545 to 1917 s on sky130A and 300 to 1572 s on ihp-sg13g2. The
judged corners, sf_m40 on sky130A and ss_m40 on ihp-sg13g2, took 545 and 784 s in that run.

### Run time of one access deck

Run vcg-access-speed-1 took the deck of the row of zeros at tt_27, as the bench renders it on
the array that the study extracts, and ran it by hand with `taskset -c 6 /usr/bin/time -v
ngspice -b` (or core 7), one thread a run and at most two at once, with `rusage all` after the
transient. Each attempt changed one line of the deck. ngspice-45 starts with Sparse 1.3 unless a
deck asks for KLU, and neither kit's init file does (the IHP one has `option klu` commented
out), so the bench's `.options klu` is what selects KLU.

In the unchanged deck nearly all the time goes to LU factorisation. The matrix has 20688
equations on ihp-sg13g2 and 28444 on sky130A, and its 0.22 and 0.25 million non-zeros fill in to
2.3 and 2.9 million. Each Newton iteration therefore costs 0.47 s and 0.74 s of factorisation,
while the device loads of a transient iteration take about 0.02 s. The transient needs at least
two iterations a time point, and MAX_STEP_NS (0.5 ns) sets most of the 173 and 177 time points.
About 90 of them fall in the 45 ns wait, where RBL floats and moved by less than 0.1 mV at this
corner, and about 40 in the 20 ns window after RWL. The operating point with `.ic` took 23 s (30
iterations) on ihp-sg13g2 and 137 s (71 iterations) on sky130A, where the device loads of its
iterations took 91 s.

| attempt | kit | elapsed | operating point | transient | time points | time_ns | rbl_before_rwl_mv |
|---|---|---|---|---|---|---|---|
| the bench's deck (KLU, largest step 0.5 ns) | ihp-sg13g2 | 242 s | 23 s | 213 s | 173 | 1.881 | 805.7 |
| the bench's deck | sky130A | 502 s | 137 s | 351 s | 177 | 5.187 | 922.1 |
| Sparse 1.3 in place of KLU | ihp-sg13g2 | stopped after 285 s in the operating point | | | | | |
| largest step 2 ns | ihp-sg13g2 | 154 s | 31 s | 117 s | 79 | 1.981 | 795.8 |
| largest step 5 ns with trtol 1 in place of 7 | ihp-sg13g2 | 142 s | 23 s | 113 s | 75 | 2.137 | 805.2 |
| largest step 0.1 ns | ihp-sg13g2 | 808 s | 46 s | 752 s | 710 | 1.785 | 805.5 |

The figures are those of the row of zeros alone, taken from each trace by the bench's own
read_figures. No change was kept. A longer largest step shortens the wait but also thins the
points where RBL passes 50 mV, and the crossing is interpolated between them, so time_ns moved
by 5.3% at 2 ns, and rbl_before_rwl_mv by 1.2%, since the overshoot that PRE_N's rise leaves on
RBL is integrated more coarsely. trtol 1 did not put points back into the read. The step of 0.1
ns shows that the bench's own 0.5 ns is too coarse as well. At ihp-sg13g2 tt_27 it gives a
time_ns 5.4% above that of 0.1 ns (1.881 against 1.785 ns), while rbl_before_rwl_mv agrees
within 0.03%. ngspice keeps one largest step for a whole transient, so a fine step in the read
cannot be had without paying for it through the wait. Neither reltol, abstol nor vntol was
changed, and no attempt was run at a second corner, since none kept the figures at the first.

## The macro configurations

`make signoff` runs signoff/sram8t_macro_sky130.toml and sram8t_macro_sg13g2.toml after the VCG
configurations, in a third call of `tools/signoff-all`. Beside the locked macro limits they judge
the four logic cells, the VCG tap strip and the block sram8t_logic_rows in DRC, LVS, extraction
and LEF, compare the committed LEF views, and run the flip-flop bench at tt_27 and ss_m40. Run
logic-so-1 (`taskset -c 4-7 /usr/bin/time -v tools/signoff-all signoff/sram8t_macro_sky130.toml
signoff/sram8t_macro_sg13g2.toml` on commit c2040fc, both configurations at once, on four cores
shared with other work) ended SIGNOFF OPEN on both kits in 31 s, with 43.7 s of user CPU and a
peak of 0.42 GB. The groups of each run overlap, so their times below do not add up to the run's.

| group | sram8t_macro_sky130 | sram8t_macro_sg13g2 |
|---|---|---|
| drc | 22 s | 29 s |
| spec (the flip-flop bench at two corners) | 21 s | 30 s |
| lvs | 12 s | 13 s |
| pex | 12 s | 13 s |
| lef | 5 s | 0 s |

Both runs are open only by the pending rows of the macro's locked specification rows, which have
no bench before the macro exists, and by the 'tool:' row of the VCG tap strip's LVS. The run of
the flip-flop bench at all fifteen corners (run dff-corners-1, `signoff run --only pex,spec` on
each configuration of commit 07a2424 with every corner, both at once on the same four cores)
took 76 s on sky130A and 67 s on ihp-sg13g2. No whole CI run on two cores was made with the
macro configurations.

## The decoder bench

The decoder bench (`rowdec`) runs at tt_27 on sky130A and at tt_27 and ss_m40 on ihp-sg13g2, in
signoff/sram8t_rowdec_sky130.toml and sram8t_rowdec_sg13g2.toml, which `make rowdec` runs and CI
does not, by the times below. The runs below were made while the bench stood in the macro
configurations. Each
run is four decks, and each deck holds the extracted sram8t_rowdec_32 (3,940 devices on both
kits) and eight rows of 32 extracted VCG cells with their dummy and foot, about 6,400 devices in
all, over eight cycles of both sides. The sky130A run of run decbench-2 peaked at 4.25 GB,
the ihp-sg13g2 run at 0.58 GB.

Run decbench-1 (`taskset -c 0,1 /usr/bin/time -v signoff run` on both macro configurations of
commit bf45a84, both at once, with the corner run decbench-corners-1 and the whole pytest on the
same two cores, and other work on core 0 at times) did not finish the bench. Each bench command
shared its core with two to four other processes, and signoff ended the commands of both corners
of both kits after its default of 30 minutes, before their last deck. The sky130A run used 631 s of user CPU in 31 min 27 s and the ihp-sg13g2 run
1091 s in 31 min 51 s. The bench entry now allows 60 minutes.

Run decbench-2 (`taskset -c 0,1 /usr/bin/time -v signoff run --only pex,spec` on both macro
configurations of commit 671fbb2 with the bench's 60 minutes, both at once on cores 0 and 1,
where other work ran at times) ran the bench with ngspice's default trtol. The sky130A run took
33 min 19 s and 1869 s of user CPU, of which 694 s went to the operating point of the first deck
at ss_m40, which fell back to gmin stepping and was stopped. The ihp-sg13g2 run took 27 min 5 s
and 1613 s. The decks at sky130A tt_27 took these times from the writing of the deck to the last
write of its trace, the first three beside the other runs and the last one alone:

| deck | rows | time |
|---|---|---|
| rowdec_0 | 0, 29, 7, 26, 10, 23, 13, 16 | 578 s |
| rowdec_1 | 1, 30, 4, 27, 11, 20, 14, 17 | 602 s |
| rowdec_2 | 2, 31, 5, 24, 8, 21, 15, 18 | 500 s |
| rowdec_3 | 3, 28, 6, 25, 9, 22, 12, 19 | 277 s |

The decks now run with a trtol of 1 (README, Decoder bench), which took 1.7 times the time points
of the default on one ihp-sg13g2 cycle. Run decbench-3 (the same command on the ihp-sg13g2
configuration of commit adb8347, alone on cores 0 and 1 but for short one-cycle runs) took
23 min 19 s and 2087 s of user CPU with a peak of 0.63 GB, so an ihp-sg13g2 corner takes about
17 minutes of one core. A sky130A corner is estimated at 25 to 30 minutes of one core from the
decks of decbench-2, and the sky130A rows hold tt_27 only.

No whole CI run was made with the decoder bench. On two cores its three runs (sky130A at tt_27,
ihp-sg13g2 at tt_27 and ss_m40) are estimated at 55 to 80 minutes of CPU, which puts the macro
step near the 50-minute time-out of `tools/signoff-all`. On eight cores each bench run has a core
of its own, and the macro step takes about as long as the sky130A run. Both estimates are to be
measured by the next CI run.

## Runs

| run | what was run | where |
|---|---|---|
| ci-29 | `git clone -q . ../ci-29 && cd ../ci-29 && HOME=$(mktemp -d) taskset -c 2-7 /usr/bin/time -v bash .ci/run` on commit 10b93e4, with the Liberty of run liberty-12 and its hold check, started 55 s after ci-28 | cores 2 to 7, beside ci-28 on cores 0 and 1 |
| ci-28 | the same with `taskset -c 0,1` in ../ci-28 | cores 0 and 1 only, beside ci-29 on the six other cores and, after it, the datasheet generator on cores 2 to 7 |
| ci-25 | `git clone -q . ../ci-25 && cd ../ci-25 && HOME=$(mktemp -d) taskset -c 2-7 /usr/bin/time -v bash .ci/run` on commit 7a83176, with the precharge bench of the VCG array and the decoders in the macro configurations | cores 2 to 7, beside ci-23 on cores 0 and 1 and, for its first 9 minutes, one sky130A deck of the crossings study |
| ci-23 | the same with `taskset -c 0,1` on commit a56339d, started 55 s before ci-24. tests/conftest.py of commit 7a83176 was copied into its clone before its `make second` step, because ci-24 showed that the conftest of a56339d made `make second` run the decoder's second simulation, whose signoff runs CI no longer makes; the two commits differ in that file alone | cores 0 and 1 only, beside ci-24 and then ci-25 on the six other cores and two or three sky130A decks of the crossings study |
| ci-24 | the same as ci-25 with `taskset -c 2-7` on commit a56339d, started 55 s after ci-23 | failed after 39 min 4 s in `make second`: the conftest hook that hides the second-method checks from a plain pytest returned False for every other path, which overrode `--ignore`, so the decoder's second simulation ran and found no signoff run of the decoder bench. Every signoff run before it ended SIGNOFF OPEN |
| ci-21 | `git clone -q . ../ci-21 && cd ../ci-21 && HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on commit 3de3f0e, with the VCG configurations in `make signoff` | cores 0 and 1 only, while ci-22 ran on the six other cores |
| ci-22 | the same in ../ci-22 with `taskset -c 2-7`, started 55 s after ci-21 | cores 2 to 7, beside ci-21 |
| ci-19, ci-20 | the same as ci-21 and ci-22 on commit 5d70008 | both failed in 29 and 13 minutes: the patches of the faults rbl_contact_open and tap_strip_deleted no longer applied to the read stack and array code of the VCG cells, so both release-1 configurations ended SIGNOFF FAIL in their faults group. ci-19 shared its machine with two runs of the VCG access study on cores 2 to 7 |
| ci-17 | `git clone -q . ../ci-17 && cd ../ci-17 && HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on commit eeb1d18, the clone beside the project's folder | cores 0 and 1 only, while ci-18 ran on five other cores and one-core work on core 6 |
| ci-18 | the same in ../ci-18 with `taskset -c 2-5,7`, started 55 s after ci-17 | cores 2 to 5 and 7, beside ci-17, while a sizing run held core 6 |
| ci-15 | `git clone -q . ../ci-15 && cd ../ci-15 && HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on commit 4aefe57. The clone lay beside the project's folder, where signoff finds the locked files, so lock was compared | cores 0 and 1 only, while ci-16 ran on cores 2 to 7 |
| ci-16 | the same in ../ci-16 with `taskset -c 2-7`, started 55 s after ci-15 because the two apt-get steps cannot hold the package lock at once | cores 2 to 7, beside ci-15 |
| ci-14 | `clone=$(mktemp -d) && git clone -q . $clone && cd $clone && HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on commit 8d4be87 | cores 0 and 1 only, with little other work on the machine |
| ci-13 | `HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a fresh clone of commit acc81ef | cores 0 and 1 only, with little other work on the machine |
| ci-12 | `HOME=$(mktemp -d) taskset -c 2,3 /usr/bin/time -v bash .ci/run` on a fresh clone of commit f2cedbc | cores 2 and 3 only, while a models run used cores 0 and 1 |
| ci-11 | `HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a fresh clone of commit ddee2e9 | cores 0 and 1 only, while other work ran on cores 2 to 7 |
| ci-10 | `HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a fresh clone of commit dc5ba55 | cores 0 and 1 only, while other work ran on cores 2 to 7 |
| ci-9 | `HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a fresh clone of commit 843c50f | cores 0 and 1 only, while other work ran on cores 2 to 7 |
| ci-7 | `taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a fresh clone of commit 8c07365, with an empty HOME | cores 0 and 1 only, standing in for the 2-core CI machine |
| ci-6 | `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 043da44, with an empty HOME | cores 0 and 1 only |
| ci-5 | `bash .ci/run` on a fresh clone of commit 043da44, with an empty HOME | cores 2 to 7 |
| ci-4 | `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 6098b64 (both kits, six cells, no benches) | cores 0 and 1 |
| ci-3 | `bash .ci/run` on a fresh clone of commit 6098b64 | all 8 cores |

## Times of ci-28 and ci-29

ci-28 exited 0 in 95 min 16 s on two cores, with 8847 s of user CPU time and a peak memory of
2.5 GB. ci-29, on six cores beside it, exited 0 in 44 min 40 s with 8139 s and 2.5 GB. In both, every
signoff run ended SIGNOFF OPEN, open only by rows of `signoff/pending`, lock passed (the clones lay
beside the project's folder), and every precharge, setup, hold and leakage row of
`make liberty-check` passed. ci-28 stays 14 minutes under its budget of 110 minutes, and
ci-29 15 minutes under the hour on six of the eight cores.

| step | ci-28 (2 cores) | ci-29 (6 cores) |
|---|---|---|
| install, pytest (1226 tests, 7 listed misses), views, ties, taps and IHP rules | 4 min 51 s, pytest 225 s | 4 min 42 s, pytest 216 s |
| signoff run of sram8t_sky130, whole | 2221 s | 915 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1821 s | 837 s |
| signoff run of sram8t_vcg_sky130, whole, after them | 1493 s | 663 s |
| signoff run of sram8t_vcg_sg13g2, whole, in parallel with it | 1020 s | 363 s |
| signoff runs of sram8t_macro_sky130 and sram8t_macro_sg13g2, after them | 62 s and 65 s | 29 s and 31 s |
| second-method checks after signoff, one pytest for each kit in parallel | 119 s and 1202 s | 120 s and 435 s |
| Liberty check, both kits at three corners and sram8t_array_8x8 at tt_27 | about 7 min | about 6 min |

The times of each signoff run are taken from the earliest file of its folder to its report, and
the Liberty check from the end of the second-method step to the end of the run. The ihp-sg13g2
half of ci-28's second-method step took 1202 s against 450 s in ci-23, almost all of it one deck of
the VCG precharge's C dV / I at ss_m40 (over 14 minutes alone), which leaves ci-28 14 minutes
under its budget against 34 for ci-23.

## Times of ci-23 and ci-25

ci-23 exited 0 in 75 min 42 s on two cores, with 7168 s of user CPU time and a peak memory of
2.5 GB. ci-25, the next commit on six cores, exited 0 in 42 min 2 s with 7313 s. In both, every
signoff run ended SIGNOFF OPEN, open only by rows of `signoff/pending`. The release-1 runs met
every specification row, the VCG runs met every row that they judge, among them
vcg_precharge_time at the slowest corner of each kit, and the macro runs are open by the locked
macro rows that have no bench yet and the tap strip's 'tool:' row. ci-23 stays 34 minutes under
its budget of 110 minutes. ci-25 stays 18 minutes under the hour, on six of the eight cores. The
crossings study shared the machine with both, with three sky130A decks when ci-23 started and one
for the first 9 minutes of ci-25, and ci-24 ran beside ci-23 until it failed after 39 minutes.

| step | ci-23 (2 cores) | ci-25 (6 cores) |
|---|---|---|
| install, pytest (1196 tests, 7 listed misses), views, ties, taps and IHP rules | 5 min 12 s, pytest 236 s | 3 min 22 s, pytest 150 s |
| signoff run of sram8t_sky130, whole | 1985 s | 804 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1532 s | 686 s |
| signoff run of sram8t_vcg_sky130, whole, after them | 1263 s | 821 s |
| signoff run of sram8t_vcg_sg13g2, whole, in parallel with it | 784 s | 437 s |
| signoff runs of sram8t_macro_sky130 and sram8t_macro_sg13g2, after them | 64 s | 25 s |
| second-method checks after signoff, one pytest for each kit in parallel | 116 s and 450 s | 96 s and 372 s |
| Liberty check, both kits at three corners and sram8t_array_8x8 at tt_27 | about 8 min | about 5 min |

The times of each signoff run are taken from the earliest file of its folder to its report. The
VCG precharge bench at sf_m40 sets the time of sram8t_vcg_sky130, and the comparison of the VCG
precharge with C dV / I at ss_m40 sets the ihp-sg13g2 half of the second-method step. The decoder
bench is not in these runs (The decoder bench).

## Times of ci-21 and ci-22

ci-21 exited 0 in 46 min 29 s on two cores, with 4887 s of user CPU time and a peak memory of
2.3 GB. ci-22, the same commit on six cores at the same time, exited 0 in 22 min 46 s with
4983 s. In both, the release-1 signoff runs ended SIGNOFF OPEN with every specification row met,
and the VCG runs SIGNOFF OPEN, open by the VCG tap strip's 'tool:' rows and the two pending
rows of the VCG array's access bench. The second release's configurations add 522 s to
the two-core run, so ci-21 stays 63 minutes under its budget of 110 minutes, and ci-22
37 minutes under the hour.

| step | ci-21 (2 cores) | ci-22 (6 cores) |
|---|---|---|
| pytest (974 tests, 7 listed misses) | 134 s | 129 s |
| signoff run of sram8t_sky130, whole | 1683 s | 666 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1363 s | 603 s |
| signoff run of sram8t_vcg_sky130, whole, after them | 522 s | 180 s |
| signoff run of sram8t_vcg_sg13g2, whole, in parallel with it | 478 s | 165 s |
| of the VCG runs, spec | 522 s and 478 s | 179 s and 164 s |
| of the VCG runs, pex with the array's resistance | 101 s and 83 s | 75 s and 57 s |
| second-method checks after signoff, one pytest for each kit in parallel | 80 s | 85 s |
| Liberty check, both kits at three corners and sram8t_array_8x8 at tt_27 | 323 s | 255 s |

## Times of ci-17 and ci-18

ci-17 exited 0 in 37 min 53 s on two cores, with 3894 s of user CPU time and a peak memory of
2.3 GB. ci-18, the same commit on five cores at the same time, exited 0 in 21 min 12 s with
3946 s. In both, both signoff runs ended SIGNOFF OPEN with every specification row met, open
only by the 'tool:' rows of the tap strip's LVS and, on ihp-sg13g2, the listed miss
access_min_width, and lock passed. The Liberty check passed all of its 70 comparisons. The
datasheets in doc/ were generated from ci-18. Each signoff time below runs from the start to
the end of its log in build/ci, and the Liberty check's from the first to the last file it
wrote.

| step | ci-17 (2 cores) | ci-18 (5 cores) |
|---|---|---|
| pytest (851 tests, 7 listed misses) | 112 s | 110 s |
| signoff run of sram8t_sky130, whole | 1671 s | 762 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1395 s | 670 s |
| of them, spec | 1428 s and 899 s | 553 s and 360 s |
| of them, faults (six) | 242 s and 496 s | 209 s and 310 s |
| second-method checks after signoff, one pytest for each kit in parallel | 86 s | 90 s |
| Liberty check, both kits at three corners and sram8t_array_8x8 at tt_27 | 359 s | 264 s |

## Times of ci-15 and ci-16

ci-15 exited 0 in 48 min 4 s on two cores, with 4951 s of CPU time and a peak memory of
2.2 GB. ci-16, the same commit on six cores at the same time, exited 0 in 27 min 60 s. In
both, both signoff runs ended SIGNOFF OPEN with every specification row met, the mismatch rows
read_access_mismatch and write_settle_mismatch among them, and lock passed against the locked
files of both releases. The Liberty check passed all of its 36 comparisons. The eight-core CI
machine itself was not measured here; the six-core run bounds it from above, and the run of
record before this one (refused for its lock) took 902 s there.

| step | ci-15 (2 cores) | ci-16 (6 cores) |
|---|---|---|
| pytest (778 tests, 7 listed misses) | 148 s | 157 s |
| signoff run of sram8t_sky130, whole | 2259 s | 965 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1803 s | 792 s |
| of them, spec | 1903 s and 1141 s | 590 s and 376 s |
| of them, faults (six) | 357 s and 662 s | 375 s and 417 s |
| second-method checks after signoff, one pytest for each kit in parallel | 102 s | 137 s |
| Liberty check, both kits at three corners | 306 s | 347 s |

Against ci-14 the sky130A signoff run took 749 s longer on two cores, and its spec group 758 s
longer (1903 against 1145 s). The new rows add 40 access runs and 40 settle runs, and the access
bench took 15 to 33 s a run in so-15; how the rest divides between the new rows and the larger
sky130A cells was not measured. Its 2259 s leave 741 s, a quarter of the 50-minute time-out of
`tools/signoff-all`. The second release adds two
configurations a kit, so that time-out and the two-core budget will need the bench forms the
architecture names (`.ic` starts, one cycle per read).

## Times of ci-14

ci-14 exited 0 in 37 min 10 s, with 3567 s of CPU time and a peak memory of 2.2 GB. Both signoff
runs ended SIGNOFF OPEN with every specification row met. The clone lay outside the project's
folder, so signoff found no locked files to compare and its lock check was not applicable. The
Liberty check passed all of its 36 comparisons.

| step | ci-14 |
|---|---|
| pytest (750 tests, 7 listed misses) | 174 s |
| signoff run of sram8t_sky130, whole | 1510 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1482 s |
| of them, spec | 1145 s and 1002 s |
| of them, faults (six) | 365 s and 478 s |
| second-method checks after signoff, one pytest for each kit in parallel | 180 s |

## Times of ci-13

ci-13 exited 0 in 36 min 45 s, with 3549 s of CPU time and a peak memory of 2.2 GB, on the two
cores kept for CI runs while the rest of the machine carried little other work. Both signoff
runs ended SIGNOFF OPEN with every specification row met, and the Liberty check passed all of
its 36 comparisons.

| step | ci-13 |
|---|---|
| signoff run of sram8t_sky130, whole | 1535 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1500 s |
| of them, spec | 1196 s and 1040 s |
| of them, faults (six) | 338 s and 460 s |
| second-method checks after signoff, one pytest for each kit in parallel | 162 s |

## Times of ci-12

ci-12 exited 0 in 43 min 57 s, with 4240 s of CPU time and a peak memory of 2.2 GB. Both signoff
runs ended SIGNOFF OPEN with every specification row met. It is the first run with the IHP rule
check, the Liberty check, the second-method checks of the two kits in parallel and the bounded
time step of the precharge bench. The rest of the machine was less loaded than in ci-11, apart
from run models-measure-1 on cores 0 and 1.

| step | ci-12 |
|---|---|
| pytest (750 tests, 7 listed misses) | 205 s |
| signoff run of sram8t_sky130, whole | 1836 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1772 s |
| second-method checks after signoff, one pytest for each kit in parallel (32 passed, 2 listed misses) | 169 s |
| Liberty check (`make liberty-check`), both kits at three corners | about 5.5 min |

The precharge bench's ngspice runs took 219 s on sky130A and 100 s on ihp-sg13g2 in all,
against 939 s and 428 s in ci-11, and its item shares fell accordingly.

| item | sram8t_sky130 | sram8t_sg13g2 |
|---|---|---|
| spec, all benches | 1403 s | 1183 s |
| of it, the pattern bench, 3 corners | 513 s | 377 s |
| of it, the access bench, 15 corners | 420 s | 404 s |
| of it, the precharge bench, 15 corners | 135 s | 68 s |
| faults (six) | 432 s | 588 s |
| lvs and pex of 13 cells | 98 s | 140 s |
| drc of 13 cells | 56 s | 106 s |

## Times of ci-11

ci-11 exited 0 in 41 min 36 s, with a peak memory of 2.2 GB (a sky130A pattern run). Both
signoff runs ended SIGNOFF OPEN with every specification row met. The other six cores were
loaded as during ci-10.

| step | ci-11 |
|---|---|
| pytest (368 tests) | 79 s |
| second-method checks after signoff, with the Verilog model against the pattern bench (30 passed, 2 listed misses) | 272 s |
| signoff run of sram8t_sky130, whole | 2084 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1892 s |

The pattern bench runs one ngspice run with one thread at each of its three corners. Design
review R5 gives each run less than 5 minutes on one core. In ci-11 each run shared the two cores
with the other benches of both kits.

| pattern run | sky130A | ihp-sg13g2 |
|---|---|---|
| tt_27 | 273 s | 170 s |
| ss_m40 | 279 s | 186 s |
| ff_125 | 283 s | 192 s |
| the bench, first to last write | 563 s | 368 s |

Every run read 144 bits with no error. Alone on one core the same runs took 138 to 182 s on
sky130A and 107 to 134 s on ihp-sg13g2 (run pattern-2).

| item | sram8t_sky130 | sram8t_sg13g2 |
|---|---|---|
| spec, all benches | 1674 s | 1237 s |
| of it, the pattern bench on sram8t_array_16x16, 3 corners | 563 s | 368 s |
| of it, the access bench on sram8t_col16, 15 corners | 353 s | 332 s |
| of it, the precharge bench on sram8t_col16, 15 corners | 520 s | 236 s |
| of it, the hold bench | 641 s | 608 s |
| of it, the write bench | 962 s | 851 s |
| faults (six) | 409 s | 654 s |
| lvs and pex of 13 cells | 93 s | 119 s |
| drc of 13 cells | 82 s | 99 s |

## Times of ci-10

ci-10 exited 0 in 29 min 54 s, with a peak memory of 500 MB. Both signoff runs ended SIGNOFF
OPEN. The other six cores carried a load of about 20 processes during the run, more than
during ci-9, so part of the growth is the machine's and not the design's.

| step | ci-10 |
|---|---|
| pytest (280 tests) | 44 s |
| second-method checks after signoff (24 passed, 2 listed misses) | 148 s |
| signoff run of sram8t_sky130, whole | 1555 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 1497 s |

The share of each bench, from the first to the last write of its run logs (the benches of one
run overlap in time, so the shares do not add up to the spec item):

| item | sram8t_sky130 | sram8t_sg13g2 |
|---|---|---|
| spec, all benches | 1157 s | 921 s |
| of it, the access bench on sram8t_col16, 15 corners, three reads each | 319 s | 325 s |
| of it, the precharge bench on sram8t_col16, 15 corners | 435 s | 217 s |
| of it, the hold bench, 15 corners and 40 mismatch samples | 612 s | 600 s |
| of it, the write bench, 15 corners and 40 mismatch samples | 587 s | 572 s |
| faults (six) | 398 s | 576 s |
| of it, read_stack_double_l (the access bench again at 15 corners) | 304 s | 398 s |
| lvs and pex of 13 cells | 78 s | 106 s |
| drc of 13 cells | 68 s | 82 s |

## Times of ci-9

ci-9 exited 0 in 14 min 58 s, with a peak memory of 509 MB. Both signoff runs ended SIGNOFF
OPEN. Note that signoff in a fresh clone outside the project's folder finds no ../shared/lock,
so its lock check was not applicable there.

| step | ci-9 |
|---|---|
| pytest (262 tests) | 29 s |
| second-method checks after signoff (19 passed, 1 listed miss) | 46 s |
| signoff run of sram8t_sky130, whole (from its start to the last write of its output) | 784 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 667 s |

The largest items as signoff printed them, and the share of the two benches added with the
timing rules, taken from the first to the last write of their run logs:

| item | sram8t_sky130 | sram8t_sg13g2 |
|---|---|---|
| spec, all benches | 710 s | 494 s |
| of it, the precharge bench on sram8t_col16, 15 corners | 323 s | 172 s |
| of it, the settle bench on sram8t_tile, 15 corners | 34 s | 20 s |
| faults (five) | 74 s | 173 s |
| lvs and pex of 13 cells | 70 s | 81 s |
| drc of 13 cells | 40 s | 63 s |

The precharge bench is the largest new item, because it runs with a time step of a twentieth of
the edge over about 50 ns of the column at each corner.

## Times of ci-7

| step | ci-7 | ci-6 |
|---|---|---|
| whole CI run | 7 min 23 s | 10 min 1 s (4 min 52 s in ci-5, on six cores) |
| pytest (168 tests in ci-7, 167 in ci-6) | 21 s | 19 s |
| second-method checks after signoff (12 tests, 2 listed misses) | 18 s | 26 s |
| signoff run of sram8t_sky130, whole (from the creation to the last write of its output) | 367 s | 501 s |
| signoff run of sram8t_sg13g2, whole, in parallel with it | 360 s | 508 s |

The largest items of each signoff run, as signoff printed them (both runs shared the two cores):

| item | sram8t_sky130, ci-7 | sram8t_sg13g2, ci-7 | sram8t_sky130, ci-6 | sram8t_sg13g2, ci-6 |
|---|---|---|---|---|
| spec: hold, write, read and drv benches, 15 corners, 80 mismatch samples | 261 s | 228 s | 358 s | 343 s |
| faults (q_qb_short, rbl_contact_open, spacing_cut, access_min_width, tap_strip_deleted) | 105 s | 131 s | 143 s | 164 s |
| lvs and pex of 13 cells (one extraction serves both) | 43 s | 57 s | 57 s | 85 s |
| drc of 13 cells | 35 s | 44 s | 26 s | 76 s |
| lef of seven row cells | 4 s | 0 s | 4 s | 0 s |

signoff checks all cells of a kit in one DRC job per deck, so the 16x16 array has no DRC time of
its own. The times below are taken from the creation and the last write of each tool's log.

| sram8t_array_16x16 | sky130A, ci-7 | ihp-sg13g2, ci-7 | sky130A, ci-6 | ihp-sg13g2, ci-6 |
|---|---|---|---|---|
| extraction (lvs and pex) | 5 s | 3 s | 10 s | 14 s |
| netgen LVS (2693 devices in ci-7, 2664 in ci-6) | 1 s | 1 s | 5 s | 4 s |
| DRC of all 13 cells, KLayout deck | 19 s | 14 s (front end), 17 s (back end), 41 s (maximal deck) | 24 s | 21 s (front end), 16 s (back end), 74 s (maximal deck) |
| DRC of all 13 cells, Magic | 24 s | | 20 s | |

The write bench is the largest bench item. Each of its runs ramps WWL over 64 us, so that the
crossing of Q and QB lags a DC sweep by about 1 mV, and runs once for each of the 15 corners and
40 mismatch samples. The fault access_min_width runs it again at 15 corners. Peak memory was
484 MB in ci-7 and 485 MB in ci-6. Both runs were limited to the same two cores of one
8-core machine; why ci-7 was shorter was not studied.

## Earlier runs

| step | ci-3 | ci-4 |
|---|---|---|
| whole CI run | 73 s | 93 s |
| pytest (70 tests) | 12 s | 12 s |
| faults of one kit (three) | 16 s | 18 s (sky130A), 25 s (ihp-sg13g2) |
| drc of six cells | 8 s | 10 s (sky130A), 19 s (ihp-sg13g2) |
