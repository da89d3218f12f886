# CI budget

CI must end within 60 minutes on a two-core machine, with at least 10 minutes in reserve. The table gives the wall time of every step of `make test` for what is built now, sky130_fd_sc_hd at tt with clkinv_8 and a21oi_1, their crosstalk tables over the domain of the kit description and the two crosstalk faults. Each step was run once, from a fresh clone at commit 0e0b5cc with an empty cache, an empty HOME and CI set, pinned to two cores with `taskset -c 0,1`, one make target at a time, while a second clean clone ran `.ci/run` on the other six cores of the machine.

STEPS

## Crosstalk runs and time

The crosstalk study was built at eight jobs from an empty build folder with the code of commit 4184375 before it was committed (scratch build b7). Runs are counted by kind. Training and held-out runs include the runs that failed to settle and were run again with a longer stop, and break-search runs include the scans at the largest coupling and every row below and between.

| cell | delta-delay tracks | glitch tracks | anchor | window | break search | training and held-out, delta delay | glitch | pin | runs | CPU s | wall s at 8 jobs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 8 | 4 | 16 | 8 | 176 | 219 | 110 | 1 | 530 | 774 | 161 |
| sky130_fd_sc_hd__a21oi_1 | 40 | 16 | 80 | 40 | 1837 | 1670 | 464 | 1 | 4092 | 2936 | 982 |

Of a21oi_1's break-search runs, 1221 went to the 12 tracks with a break (82 break rows). With S the serial part (fits, candidate deviations, tables) and P the runs, eight jobs give S + P/8 = wall and S + P = CPU, so S is about 73 s and P about 701 s for clkinv_8, and 703 s and 2233 s for a21oi_1. On two cores that is about 424 s and 1820 s, 37 minutes of crosstalk before faults and sign-off, against the 441 s of the narrower tables built at 8cd2d2f.

## The four sky130 victims

At the runs per track above (clkinv_8: 52.4 per delta-delay track and 27.5 per glitch track; a21oi_1, a 1x cell with breaks: 90.7 and 29.0), mux2_2 (48 delta-delay and 16 glitch tracks) would take about 4800 runs and fa_1 (144 and 32) about 14000. At a21oi_1's 0.55 CPU s a run, fa_1's runs alone are about 64 minutes on two cores, and its delta-delay model before the break would hold about 8600 points, beyond the training cap of 5000. The four victims do not fit CI on two cores at today's runs per track. A CI build of them needs a fixed sample of their tracks under its own sign-off configuration, with the full set built by command, and fa_1 needs its delta-delay model split by output.

## Faults

FAULTS

Every fit runs on one BLAS thread. The slow and fast corners are not built.
