# CI budget

The plan allows 60 minutes for a whole CI run on a 2-core machine, with 45 minutes for both
kits' signoff runs in parallel. This page records the measured times. In this release CI runs signoff on sky130A
only, with six cells, no benches and three faults.

## Runs

| run | what was run | where |
|---|---|---|
| ci-1 | `bash .ci/run` on a fresh clone of commit 0ccc733, with an empty HOME | all 8 cores of the development machine |
| ci-2 | `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 16ff3a1, with an empty HOME | cores 0 and 1 only, standing in for the 2-core CI machine |
| so-2 | `taskset -c 0,1 signoff run signoff/sram8t_sky130.toml` in the ci-2 clone | cores 0 and 1 |
| so-1 | `taskset -c 0 signoff run signoff/sram8t_sky130.toml` in the ci-2 clone | core 0 only, as each kit will have one core |

## Times

| step | time | run |
|---|---|---|
| whole CI run | 47 s | ci-1 |
| whole CI run | 71 s | ci-2 |
| pytest (49 tests) | 10 s | ci-2 |
| signoff run, whole | 24 s | so-2 |
| signoff run, whole | 27 s | so-1 |

The largest items of the signoff run, as signoff printed them in so-2:

| item | time |
|---|---|
| faults (q_qb_short, rbl_contact_open, spacing_cut) | 17 s |
| drc of six cells (KLayout and Magic) | 7 s |
| lvs of six cells | 3 s |
| pex of six cells | 3 s |
| lef of five row cells | 2 s |

The rest of the CI run is the package installation into .venv and the two builds, which take
about one second each. Peak memory of the whole run was 405 MB (ci-2).
