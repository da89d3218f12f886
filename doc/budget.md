# CI budget

CI must end within 60 minutes on a two-core machine, with at least 10 minutes in reserve. The table gives the wall time of every step of `make test` for what is built now, sky130_fd_sc_hd at tt with clkinv_8 and a21oi_1, their crosstalk tables over the domain of the kit description and the two crosstalk faults. Each step was run once, from a fresh clone at commit 0e0b5cc with an empty cache, an empty HOME and CI set, pinned to two cores with `taskset -c 0,1`, one make target at a time, while clean clones of the following commits ran `.ci/run` on the other six cores of the machine. The code of the steps is that of commit d3c31ca except the fault entries' exit status, the rule that lets a row leave out a table for a playback miss and the pending rows of six tables, so the sign-off of that run ended in SIGNOFF FAIL (a playback spec row and the coupling fault's build), and its times stand for the times of d3c31ca.

| step | make target | wall s |
|---|---|---|
| virtual environment and install | setup | 33 |
| unit tests (pytest -m "not built") | unit | 98 |
| characterisation of both cells from an empty cache, model fits included | characterise | 99 |
| Liberty writing with grid refinement and the held-out gate | liberty | 5 |
| crosstalk study of both victims from an empty cache, tables and their gate | xtalk | 2018 |
| hand checks on the built library and tables (pytest -m built) | check | 22 |
| `signoff run signoff/sky130hd.toml`, with the playback bench and both fault rebuilds | signoff | more than 3700 |
| pending list and its check | pending | not reached |
| total | test | more than 5975 |

The two-core CI does not fit the 60 minutes. Without sign-off the steps above take 2275 s (38 minutes), and the two fault rebuilds then run at once on the same two cores: glitch_polarity's build took 1555 s (21:04:49 to 21:30:44 by its log), and coupling_x1000's was still running after 3700 s when this table was written, so the sign-off step and the total are lower bounds. On six of this machine's eight cores (`taskset -c 2-7`, beside the two-core run) the clean-clone `.ci/run` of commit d3c31ca took 52 minutes (21:12:55 to 22:05:24) and ended in SIGNOFF PASS, its faults check 1492 s of it. On all eight cores, alone, the clean-clone run of commit dd8453f (the same code) took 37 minutes (22:08:56 to 22:46:25), its faults check 956 s of it. The budget row stands in signoff/pending (release1:ci:two-core-budget) until the crosstalk build or its faults are cut back to a fixed sample under their own sign-off configuration, which is not built.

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

signoff copies the project with its build for each fault and runs the fault's build there. Until this change every one of those builds simulated its cell's whole study again, because each cache key held the build folder's absolute path through the include lines of the decks, and the copy lives under another folder (design review, X11). The key now leaves that path out, so a fault build runs only the decks its patch changes.

| fault | runs in its build | of the clean study's | CPU s | where the time goes |
|---|---|---|---|---|
| glitch_polarity (a21oi_1) | 408 | 4092 | 256 | the 16 glitch tracks' runs, whose aggressor edge the patch flips, and every model fit of the cell again, serially |
| coupling_x1000 (clkinv_8) | 640 | 530 | 4558 | every coupled run, all of which the patch changes: at 1000 times the coupling the stop time follows about 21 pF, so each run takes the 5000-step cap (7.1 CPU s a run against 1.5 s in the clean study, whose runs take 440 to 1090 steps), and 321 of them crossed 50 % more than once, which adds break rows |

The run counts and CPU seconds are those the builds printed in the clean-clone CI run of commit 0e0b5cc, where signoff ran both at once on six shared cores and its faults check took 1420 s. The coupling fault's cost per run follows from the circuit as rendered, which the stop time must follow (design review, DR7), so nothing was cut from it.

Every fit runs on one BLAS thread. The slow and fast corners are not built.
