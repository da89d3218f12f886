# CI budget

CI must end within 60 minutes on a two-core machine, with at least 10 minutes in reserve. The whole crosstalk study does not fit that budget (design review, X18), so CI builds a fixed sample. `make test` builds the whole timing library of sky130_fd_sc_hd at tt (clkinv_8, a21oi_1, mux2_2, fa_1, nand2_1 and buf_1), the crosstalk tables of the kit's sample of victims (`sample` in kits/sky130hd.toml, clkinv_8 alone) and signs them off with signoff/sky130hd-sample.toml, whose two crosstalk faults are planted on clkinv_8. `make test-whole` builds every victim and signs off with signoff/sky130hd.toml, by command and outside CI.

The table gives the wall time of every step of `make test` in one clean-clone `.ci/run` of commit a302891 (the cliff search), with an empty cache, an empty HOME and CI set, pinned to two cores with `taskset -c 0,1` while `make test-whole` ran on the machine's other six cores. Each step is timed by the files it wrote and by signoff's own figures. The run ended in SIGNOFF PASS. The columns before it are the same run of commits 05e9260 and 92a83ca, and the last is that of commit 56e7965 (the coupled deck's stop from the anchors), pinned to cores 0 and 1 while the crosstalk study of fa_1 ran at six jobs on the other six (scratch build f1), with steps timed from the files they wrote. It took 47 minutes, 13 minutes inside the budget, so its reserve of 10 minutes held. Its timing study, whose code did not change, took 1165 s against 950 s, so the six ngspice jobs beside it weighed more than the whole build beside the run of a302891, and its crosstalk study of clkinv_8 made the same 834 runs in 922 CPU s.

| step | make target | wall s at 05e9260 | wall s at 92a83ca | wall s at a302891 | wall s at 56e7965 |
|---|---|---|---|---|---|
| virtual environment and install | setup | 41 | 26 | 45 | 61 |
| unit tests (pytest -m "not built") | unit | 128 | 74 | 158 | 186 |
| characterisation of the six cells from an empty cache, model fits included | characterise | 934 | 602 | 950 | 1165 |
| Liberty writing with grid refinement and the held-out gate | liberty | 7 | 6 | 8 | 7 |
| crosstalk study of clkinv_8 from an empty cache, its node judge, tables and their gate | xtalk-sample | 413 | 343 | 469 | 521 |
| hand checks and the mapping on the built library and tables (pytest -m "built and not whole") | check | 54 | 39 | 70 | 100 |
| `signoff run signoff/sky130hd-sample.toml`, with the playback bench and the four fault rebuilds (faults 698 s, 437 s, 879 s and 724 s) | signoff-sample | 736 | 464 | 928 | 776 |
| pending list and its check | pending | 3 | 3 | 4 | 3 |
| total | test | 2316 | 1557 | 2632 | 2819 |

The run of a302891 took 44 minutes, 16 minutes inside the budget and 6 minutes beyond its reserve of 10. The timing study, whose code did not change, took 950 s against 602 s at 92a83ca, so the load of the whole build beside it weighed more on this run, and the totals do not measure the change against each other. The crosstalk study of clkinv_8 made 834 runs in 848 CPU s, of them 156 in the scans at the largest coupling (its four opposite-aggressor tracks have no cliff, because their step stays within the bound on every start row) and 103 node runs, against 850 runs and 626 CPU s at 92a83ca. The coupling_x2 rebuild made 647 runs in 1119 CPU s and 833 s of wall time, against 620 runs, 938 CPU s and 666 s at 05e9260, and it sets the length of the faults check. The run of commit efc04a6, with clkinv_8 and a21oi_1 alone, took 1363 s (characterise 113 s, faults 610 s).

## The six-cell timing library

The library grows from clkinv_8 and a21oi_1 to six cells with mux2_2, fa_1, nand2_1 and buf_1, and CI characterises all six. Each arc, side state and input edge is one track of at most 36 training runs, and each timing group and input edge has 12 held-out locations at which every side state is simulated. At that limit the four new cells come to at most 576 runs (mux2_2, 12 tracks), 1728 (fa_1, 36), 192 (nand2_1, 4) and 96 (buf_1, 2), and the six cells to at most 3120 runs where clkinv_8 and a21oi_1 took 536. At the 0.21 s of two-core wall time per run that the first two cells took in CI (113 s) that would be about 660 s, but the serial fit grows faster than the runs on a cell of 36 tracks.

The counted build, scratch build b6, characterised the six cells from an empty folder on two jobs at the code of this change, while four other ngspice jobs ran on the same eight cores.

| cell | tracks | timing runs | held-out runs | stopped by the rule | CPU s | wall s at 2 jobs |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 2 | 96 | 24 | 0 of 2 | 61 | 42 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 452 | 120 | 6 of 10 | 111 | 73 |
| sky130_fd_sc_hd__mux2_2 | 12 | 562 | 144 | 10 of 12 | 240 | 144 |
| sky130_fd_sc_hd__fa_1 | 36 | 1587 | 432 | 30 of 36 | 1063 | 619 |
| sky130_fd_sc_hd__nand2_1 | 4 | 192 | 48 | 2 of 4 | 30 | 21 |
| sky130_fd_sc_hd__buf_1 | 2 | 88 | 24 | 1 of 2 | 16 | 11 |
| total | 66 | 2977 | 792 | 49 of 66 | 1521 | 910 |

The characterise step of CI therefore grows from 113 s to about 910 s, and its fa_1 alone takes two thirds of it. With the rest of the efc04a6 table unchanged and the two timing faults added to the faults check (the clkinv_8 rebuild characterises that cell again, 96 runs, about 70 s beside the other fault builds, and the mux2 rebuild only writes the library, about 10 s), CI comes to about 2250 s, inside the budget of 3000 s with its reserve.

## Crosstalk runs and time

The study was built at six jobs on six cores of its own from an empty build folder with the code of commit 9b55a6e (scratch build b12). Runs are counted by kind. Training and held-out runs include the runs that failed to settle and were run again with a longer stop, and break-search runs include the scans at the largest coupling and every row below and between.

| cell | delta-delay tracks | glitch tracks | anchor | window | break search | training and held-out, delta delay | glitch | pin | runs | CPU s | wall s at 6 jobs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 8 | 4 | 16 | 8 | 176 | 264 | 234 | 1 | 699 | 835 | 238 |
| sky130_fd_sc_hd__a21oi_1 | 40 | 16 | 80 | 40 | 1353 | 3242 | 624 | 1 | 5340 | 3574 | 923 |

The run limit went from 36 to 80 with six candidates a round (Method, Sampling and the gate), because with one delta-delay model per track no a21oi_1 track had met the stop rule at 36. Before the change, at commit 4184375, the same cells took 530 and 4092 runs. clkinv_8's delta-delay tracks stop by the stop rule at 26 to 38 training runs and are not touched by the limit, and its glitch tracks took 234 runs against 110 at commit 4184375, two of them at the new limit. In CI the clkinv_8 study took 410 s on two cores against 304 s at commit 21107dc.

With S the serial part (fits, candidate deviations, tables) and P the runs, six jobs give S + P/6 = wall and S + P = CPU, so S is about 119 s and P about 716 s for clkinv_8, and 393 s and 3181 s for a21oi_1. On two cores that is about 477 s and 1984 s. a21oi_1's 33 minutes with the 23 of the sample would leave 4 minutes of the budget, inside its reserve, which is why it is built by command.

## The cliff search

The cliff search (Method, The cliff) replaces the break search. Its runs per opposite-aggressor track are counted from its own counts, before it was built: a scan of the window at the largest coupling (17 runs) and 6 halvings of the side label, then on each of the 3 lower start rows 2 runs that bracket the label near the row above's cliff and at most 7 halvings, then one row between every two searched rows (3 at first), each a row search of at most 9 runs, and up to 3 rounds more where the cliff read linearly between rows misses the searched one by more than the last halving. On a row where the three-crossing region reaches the cliff its early edge takes 1 + 6 runs, and where the region ends inside the coupling range the nose takes 4 halvings in coupling, each a row search and its early edge (at most 16 runs). The functional-glitch check takes one glitch run per final state, net and aggressor transition of the opposite-aggressor tracks at the largest coupling, and 6 halvings in coupling where the peak reaches half the supply there. Same-aggressor tracks keep the scan at the largest coupling (17 runs) and lose its 6 halvings.

| track | runs |
|---|---|
| opposite aggressor, no three-crossing region, no middle row added | 23 + 3 x 9 + 3 x 9 = 77 |
| the same, at the row limit (3 + 6 + 12 middle rows) | 23 + 3 x 9 + 21 x 9 = 239 |
| opposite aggressor with the region on 7 rows and a nose | 77 + 7 x 7 + 4 x 16 = 190 |

clkinv_8 has 4 opposite-aggressor tracks (4 x 77 + 4 x 17 = 376 runs against the break search's 176 over 8 tracks in the table above), a21oi_1 20 (1540, plus about 800 where its long-net tracks have the region, against 1353) and mux2_2 24 (about 1850). At the CPU seconds per run of the table above (1.19 for clkinv_8, 0.67 for a21oi_1), clkinv_8's study grows by about 160 CPU s, 80 s on two cores, and CI runs it twice (the sample build and the coupling_x2 rebuild); a21oi_1 grows by about 1000 runs and 700 CPU s. The search's runs train the models of their own side, so the sampled training runs may fall; the measured counts are in the table of Cost and results of the Method document once built.

In `make test-whole` of commit a302891 from an empty build folder (scratch build tw2, Method, Cost and results) the search and scans took 156 runs on clkinv_8 (its four opposite-aggressor tracks have no cliff, so 17 scan runs and two or three a row each, plus the scans of its same-direction tracks), 2490 on a21oi_1 (66 to 270 on each of its 11 tracks with a cliff, the most on those with a nose) and 1268 on mux2_2 (67 to 80 on each of its 6), and the functional-glitch check 4, 14 and 16 runs. The studies took 834, 7095 and 5563 runs against 850, 5930 and 5299 at commit 92a83ca, and 788, 5553 and 5678 CPU s against 645, 2632 and 2854; most of the growth in CPU seconds lies in the tables with a cliff, whose two grids reach the point limit, and in their side models.

## The node judge

The node judge adds, per written table and round, 6 node runs on a delta-delay table and up to 12 on a glitch track's two tables (3 of largest deviation, the largest-coupling row, on a glitch table the fastest-aggressor column, and 2 drawn), and a table that misses trains on its run and is judged at fresh nodes up to 3 more times. Its first round is therefore at most 8 x 6 + 4 x 12 = 96 runs on clkinv_8, 40 x 6 + 16 x 12 = 432 on a21oi_1 and 48 x 6 + 16 x 12 = 480 on mux2_2, where the nodes of a glitch track's two tables coincide on their start grid and some runs are shared.

It was counted on clkinv_8 with the code of this change, from the cache of a build of commit ecabd90 (scratch build m1, `brisk-victim --build /tmp/m1 xtalk --kit sky130hd --corner tt --cell sky130_fd_sc_hd__clkinv_8 --jobs 2` pinned to two cores): 121 node runs over four rounds, 4 of them trained on, 87 CPU s and 57 s of wall time, fits and tables included. CI's xtalk-sample step therefore grows by about 60 s, and each of the two crosstalk fault builds, which run the study of clkinv_8 again, by about the same, about 180 s in all on the 2316 s of the table above.

With every row's largest delta delay and the points between neighbouring rows at those peaks (Method, Node judge), a delta-delay table whose grid converged and whose model is known takes one node more per coupling row and grid and up to two points per pair of neighbouring rows in each round, less those that other picks or runs already hold, and a later round takes them again only on the tables that missed. On the tables of scratch build r0 (commit 46cf256) the row peaks of the first round come to at most 32 runs on clkinv_8 (its 8 tables of 4 rows), 82 on a21oi_1 (13 tables), 144 on mux2_2 (29) and 439 on fa_1 (66), and on the written tables of scratch build r1 the points between rows to 32, 106, 177 and 484 runs. The tables of 27, 19 and 78 tracks of the last three, whose sampling ended at its limit with the stop rule beyond the bound, fail their gate and take neither. At r0's CPU seconds per run (0.40, 0.28, 0.42 and 0.91) the first round adds about 26, 53, 135 and 840 CPU s. In CI the sample build of clkinv_8 and its coupling_x2 rebuild, which runs every coupled deck again, each take up to 64 runs more, about 40 s each on two cores at the 0.62 s of wall time per run of the sample build at 56e7965 (834 runs in 521 s), about 80 s in all on the 2819 s of that run. Counted in scratch build r2 of commit c02c52f, from an empty build folder, the studies made 886, 7316, 5878 and 21,551 runs with 155, 985, 927 and 3237 node runs, against 834, 7095, 5563 and 20,286 runs with 103, 764, 612 and 1972 in scratch build r0, so clkinv_8's study grew by 52 runs.

The crest points (Method, Node judge) add, per coupling row of each grid of such a table and round, the skew midpoints on either side of the row's largest delta delay, at most 2 on the row and 4 at the middle coupling of the row and its neighbours, shared between two rows, less those outside the window or already held by other picks or runs. On the written tables of scratch build c0 (commit 929995b) the first round comes to at most 160 runs on clkinv_8 (its 8 tables of 4 rows), 378 on a21oi_1 (12 tables), 748 on mux2_2 (29) and 2080 on fa_1 (59). At c0's CPU seconds per run (0.69, 0.41, 0.63 and 1.43, the four studies side by side) that is at most about 110, 155, 470 and 2975 CPU s. In CI the sample build of clkinv_8 and its coupling_x2 rebuild each take up to 160 runs more, about 100 s each on two cores at the 0.62 s of wall time per run of the sample build at 56e7965, about 200 s on the 2819 s of that run. Counted in scratch build c1 of commit 23d7aed from an empty build folder, beside c0 at the lowest priority, the studies made 1005, 7557, 6477 and 23,730 runs with 274, 1226, 1526 and 5416 node runs, against 886, 7267, 5878 and 21,551 runs with 155, 936, 927 and 3237 in c0, so clkinv_8's study grew by 119 runs. The clean-clone `.ci/run` of commit e59e451, pinned to four cores (`taskset -c 0-3`) while the whole sign-off of c1 ran on the other four, ended in SIGNOFF PASS in 26 min 22 s, its clkinv_8 study making the same 1005 runs in 888 CPU s; it was not timed on two cores.

The nodes beside each row's largest and the points on the line joining the largest of neighbouring rows (Method, Node judge) add, per coupling row of each grid of such a table and round, at most 2 nodes and, per pair of neighbouring rows, at most 3 points, less those already held. A crest pick past the writer's margin trains the model and sends its track to another round, up to the judge's 3, which takes the crest picks of its rewritten tables again where no run holds them, so each later round takes at most as many again on the tracks that trained. On the 8 written delta-delay tables of clkinv_8 in scratch build c0 of commit ed9a8c5 (32 rows, 24 pairs), counted by the study's own pick functions, the crest picks of the first round grow from at most 188 to at most 304, 116 more, and the three later rounds take at most 912 more. At the 0.62 s of wall time per run on two cores of the sample build at 56e7965 that is about 72 s more in the first round of each of the two builds of clkinv_8's study in CI, about 145 s in all, and at most about 565 s more for each build in the worst case of every track training in every round. c0's clkinv_8 study made 1005 runs, of them 274 node runs.

Counted from an empty build folder in scratch build d1 of commit a095ccc, which trains on crest points past the margin, the studies of clkinv_8, a21oi_1 and mux2_2 made 1208, 8196 and 7376 runs with 477, 1865 and 2425 node runs, in 555, 2478 and 3028 CPU s, against 1005, 7557 and 6477 runs with 274, 1226 and 1526 node runs in 343, 2196 and 3240 CPU s in scratch build d0 of commit ed9a8c5 beside them, so clkinv_8's study grew by 203 runs, 4 of them trained on. The judge of commit bea6631, which also judges earlier node runs again and goes back to the training before the crest training, took the same 477 node runs on clkinv_8 in scratch build d4. At 0.62 s of wall time per run on two cores the two builds of clkinv_8's study in CI take about 250 s more. The clean-clone `.ci/run` of commit f024276 on the machine's eight cores, with an empty HOME and CI set and nothing else running, ended in SIGNOFF PASS in 701 s, its clkinv_8 study making 1208 runs with 477 node runs in 609 CPU s and its faults check taking 155 s; it was not timed on two cores. fa_1, built by command only, came to 28,573 runs with 10,259 node runs in d4, against 23,730 and 5416 in d0.

## The whole build by command

`make test-whole` on two cores takes, by the figures above, about 41 + 128 + 934 + 7 s for set-up, unit tests and the six-cell library, 477 + 1984 s for the crosstalk of clkinv_8 and a21oi_1, about 2340 s for that of mux2_2 (scratch build xm took 2337 s of wall time on two jobs), about 60 s for every hand check and about 800 s for the sign-off of the three victims with the four fault rebuilds, about 95 minutes in all. It was not timed on two cores. With the node judge, `make test-whole` of commit 92a83ca from an empty build folder took 2787 s on six pinned cores (`taskset -c 2-7 make test-whole JOBS=6`, scratch build tw), beside a CI run on the other two: about 385 s for set-up, unit tests and the library, about 1510 s for the crosstalk of clkinv_8, a21oi_1 and mux2_2, and about 890 s for the built checks and `signoff run signoff/sky130hd.toml` with its five fault rebuilds (faults 810 s). With the cliff search, `make test-whole` of commit a302891 from an empty build folder took 5179 s on the same six pinned cores (scratch build tw2), beside the CI run of that commit on the other two: about 730 s for set-up, unit tests and the library, about 2860 s for the crosstalk of the three victims, and about 1590 s for the built checks and the sign-off with its five fault rebuilds (faults 1429 s, the fault builds running beside each other).

## The four sky130 victims

At a21oi_1's runs per track (81 training and held-out runs per delta-delay track plus 34 break-search runs and one window run, 39 per glitch track), mux2_2 (48 delta-delay and 16 glitch tracks) would take about 6200 runs and fa_1 (144 and 32) about 17,900. mux2_2 took 4945 runs and 4418 CPU s in scratch build xm (two jobs, with four more ngspice jobs on the same eight cores), 0.89 CPU s a run, so both go into the whole build and not into CI's sample.

A coupled deck holds the coupled and the quiet victim, each with a receiver on every node past its own, so a deck of fa_1 holds eight copies of that cell of 28 devices. Its runs took 3.9 CPU s each in scratch build xf, which was stopped after 3997 runs in 65 minutes on four jobs when its decks were found to join the two copies' SUM outputs (design review, L6). At that rate fa_1's 17,900 runs come to about 19 CPU hours, about 10 hours on two cores, and fa_1 stayed off the victims until that cost was cut. With one delta-delay model per track and side, no model comes near the training cap of 5000 points.

With the coupled deck's stop taken from the anchors (commit 3d5b652, Method, section Crosstalk), the study of fa_1 as a victim with CIN as its receiver pin ran in scratch build f1 on six jobs pinned to six cores, for 67 of its 211 minutes at the lowest priority while the other three victims were built again beside it. Its coupled and glitch runs took 2.08 CPU s each over 8664 runs whose batches were timed to their end, against 3.9 before. It made 20,286 runs in 55,493 CPU s and 12,667 s of wall time (3 hours 31 minutes), against the 22,300 runs of a21oi_1's runs per track in tw2 over its 176 tracks. On two cores that is more than 7 hours, and in `make test-whole` on six jobs it adds about 3.5 hours to the other victims' 48 minutes, so fa_1 is built by command and never in CI.

## Faults

signoff copies the project with its build for each fault and runs the fault's build there, and a cache key holds no build folder (design review, X11), so each rebuild runs only the decks that its patch changes. The crosstalk faults are planted on clkinv_8's crosstalk, the length fault on clkinv_8's prepared netlist (one file per cell, design review DR6) and the edge swap on the Liberty assembly of mux2_2.

| fault | runs in its build | of the clean study's | CPU s | build wall s | where the time goes |
|---|---|---|---|---|---|---|
| coupling_x2 | 620 | 693 | 938 | 666 | every coupled run, all of which the patch changes, and every model fit of the cell again |
| glitch_polarity | 234 | 693 | 176 | 242 | the 4 glitch tracks' runs, whose aggressor edge the patch flips |
| clkinv_8_pulldown_length | 96 | 96 | 79 | 121 | every timing run of clkinv_8, whose prepared netlist the patch changes, its fits, and the library |
| mux2_edge_swap | 0 | | | 25 | the library written again from the results |

The figures are those the builds printed, and the wall times those of their logs, in the two-core CI run of commit 05e9260, where signoff ran two fault builds at a time and its faults check took 698 s. The coupling fault's build sets the length of the check, and the other three ran beside it. The coupling fault as the architecture's table of faults names it, coupling_x1000, scales the coupling by 1000 and stands beside coupling_x2 in signoff/sky130hd.toml. Its build was run as signoff runs it, in a copy of the project at commit 020d938 with the patch applied and the build folder (cache and fitted models) of a clean build of commit ecabd90, pinned to two cores with `taskset -c 6,7` and `--jobs 2` (the default on a two-core machine), while a whole build of six ngspice jobs, not pinned, ran on the same machine. It made 992 runs, all of them coupled, in 2085 CPU s (the study's own figure, 2095 s by `/usr/bin/time`) and 1123 s of wall time, and exited 3. Every delta-delay track ran to its run limit, and the break search took 264 runs against 176 in the clean study. A replay of that study from its cache rendered 1016 coupled decks. 529 of them were stepped on the circuit's constant, at a median of 373 steps, and 216 still took the 5000-step cap, 208 of those because the fault's skew windows place the aggressor 5 to 138 ns from the victim's input. Before the coupled deck stepped such circuits on their constant, each coupled run of the fault took the cap at 7.1 CPU s and the rebuild more than 3700 s on two cores (commit 0e0b5cc, design review X10). With the cliff search, in the sign-off of `make test-whole` of commit a302891 (scratch build tw2), its rebuild made 1032 runs in 4100 CPU s and 1347 s of wall time at eight jobs on the six pinned cores, beside the other four fault builds, and exited 3: the windows of its four opposite-aggressor tracks stayed open (its glitch runs are not scaled, so no functional-glitch region stops them) and all eight delta-delay tables reached the point limit. signoff caught it by spec delta_delay_clkinv_8 at 3.31e9 times the bound.

In the `make test-whole` of commit 92a83ca, with the node judge, on six pinned cores beside a CI run on the other two (scratch build tw), signoff ran the five fault builds at once, and coupling_x1000's took 1184 runs, of them 192 node runs, 2455 CPU s and 760 s of wall time, and its faults check 810 s. With the five rebuilds two at a time (666, 1123, 242, 121 and 25 s), the faults check would take at least the 1123 s of coupling_x1000 against 698 s now, and CI would come to at least about 2740 s against the 2400 s that the reserve allows, so coupling_x1000 is built and judged by command only.

Every fit runs on one BLAS thread. The slow and fast corners are not built.
