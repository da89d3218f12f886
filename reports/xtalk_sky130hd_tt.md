# sky130hd tt crosstalk

Made by `brisk-victim xtalk --kit sky130hd --corner tt` at commit a302891 and `brisk-victim xtalk-report --kit sky130hd --corner tt` at commit 03c3be4, from an empty cache unless the run counts say otherwise. The sweep columns come from `brisk-victim xtalk-sweep` (commit none) where its results are in the build folder.

## Run counts

The study's runs include its anchor runs (the quiet victim at a few couplings), the runs that close each skew window at the largest coupling, the cliff search and the functional-glitch runs, its held-out runs and the receiver's pin capacitance. The written tables' points count one run per point of every delta-delay and glitch-peak grid, left-out tables included. The sweep simulates the same tables point by point from the study's start grid and refines them from its own runs by the writer's rule, counting every run. CPU seconds include child processes.

| cell | study runs | anchor, window, scan runs | written table points | sweep runs | study CPU s | sweep CPU s | cores | rounds |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 834 | 16, 8, 156 | 578 | not run | 788 | not run | 8 | 12 |
| sky130_fd_sc_hd__a21oi_1 | 7095 | 80, 40, 2490 | 72905 | not run | 5553 | not run | 8 | 10 |
| sky130_fd_sc_hd__mux2_2 | 5563 | 96, 48, 1268 | 29632 | not run | 5678 | not run | 8 | 10 |

## Stopping

A delta-delay track stops on its leave-one-out and last-round errors in delta delay, a glitch track on those in glitch peak and glitch width, each below the stop fraction of its bound, or else at its run or round limit. A run crossed 50 % more than once where the coupled victim was pushed back across half the swing.

| cell | kind | tracks | stopped by the rule | run limit | round limit | runs that crossed 50 % more than once | tracks with a cliff |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta | 8 | 8 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | glitch | 4 | 1 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a21oi_1 | delta | 40 | 6 | 34 | 0 | 17 | 11 |
| sky130_fd_sc_hd__a21oi_1 | glitch | 16 | 16 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2_2 | delta | 48 | 26 | 22 | 0 | 0 | 6 |
| sky130_fd_sc_hd__mux2_2 | glitch | 16 | 16 | 0 | 0 | 0 | 0 |

## Cliffs

Each opposite-aggressor track's cliff is searched on every coupling row: each run lies before the cliff where the coupled victim's last 50 % crossing comes after the aggressor's 50 % point, and after it otherwise. The bracket is the last interval of the halving of that label, in skew from the quiet victim's 50 % point; its width is the last halving's, or wider where the step across it came within the bound first. The three-crossing region reaches the cliff on a row whose last run before it crossed more than once, and its nose is the lowest such coupling. The crossing check counts the runs after the cliff that crossed more than once.

| cell | track | rows | cliff at the largest coupling ps | step there ps | widest bracket ps | nose | functional glitch from fF | after the cliff, crossed more than once |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 9 | 140.1 to 141.7 | 243.3 | 1.57 | 18.79 fF, 112.8 ps | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 14 | 840.4 to 844.4 | 943.3 | 3.95 | 6.893 fF, 124.0 ps | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 4 | 97.3 to 98.7 | 28.0 | 1.38 | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 9 | 141.3 to 142.8 | 243.6 | 1.56 | 18.79 fF, 112.0 ps | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 14 | 842.8 to 846.8 | 945.2 | 4.01 | 6.893 fF, 124.0 ps | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 4 | 97.5 to 98.9 | 29.2 | 1.44 | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 14 | 541.5 to 544.5 | 643.8 | 2.99 | 8.614 fF, 106.1 ps | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 14 | 840.4 to 844.4 | 943.3 | 3.95 | 6.893 fF, 124.0 ps | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 4 | 97.4 to 98.8 | 28.2 | 1.39 | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 14 | 842.8 to 846.8 | 945.2 | 4.01 | 6.893 fF, 124.0 ps | none | 0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 5 | 98.1 to 99.5 | 29.6 | 1.44 | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=0 S=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 4 | 87.7 to 88.9 | 6.3 | 1.21 | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=0 S=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=0 S=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=0 S=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=1 S=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 5 | 86.7 to 87.9 | 6.2 | 1.21 | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=1 S=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=1 S=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=1 S=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=0 S=1] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 4 | 87.7 to 88.9 | 6.3 | 1.21 | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=0 S=1] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=0 S=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=0 S=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=1 S=1] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 5 | 86.7 to 87.9 | 6.2 | 1.21 | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=1 S=1] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=1 S=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=1 S=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | S->X positive_unate [A0=0 A1=1] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 4 | 87.7 to 88.9 | 6.3 | 1.21 | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | S->X positive_unate [A0=0 A1=1] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | S->X positive_unate [A0=0 A1=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | S->X positive_unate [A0=0 A1=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | S->X negative_unate [A0=1 A1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | S->X negative_unate [A0=1 A1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | S->X negative_unate [A0=1 A1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 4 | 87.7 to 88.9 | 6.3 | 1.21 | none | none | 0 |
| sky130_fd_sc_hd__mux2_2 | S->X negative_unate [A0=1 A1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 0 | the step across the change of side is within its bound on all 4 start rows | | | none | none | 0 |

## Errors at held-out points

Every track has its held-out points from a Sobol sequence with a seed of its own, plus points inside both ends of the skew window and on both sides of each cliff, never trained on. The model and the written table, read bilinearly, are judged against each run. The bound is max(5 %, 2 ps) for delta delay and glitch width and 30 mV for glitch peak. Tables left out stand in signoff/pending with their measured error.

| cell | figure | tables written | tables left out | points | model MAE | table MAE | worst model / bound | worst table / bound | worst written track |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta_delay | 8 | 0 | 48 | 0.011 ps | 0.052 ps | 0.05 | 0.28 | A->Y negative_unate [-] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__clkinv_8 | glitch_peak | 4 | 0 | 16 | 0.871 mV | 1.521 mV | 0.18 | 0.34 | glitch [A=0] net short |
| sky130_fd_sc_hd__clkinv_8 | glitch_width | 4 | 0 | 16 | 0.136 ps | 0.413 ps | 0.46 | 0.41 | glitch [A=0] net long |
| sky130_fd_sc_hd__a21oi_1 | delta_delay | 26 | 14 | 156 | 0.074 ps | 0.126 ps | 0.63 | 0.63 | B1->Y negative_unate [A1=1 A2=0] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_peak | 16 | 0 | 64 | 0.408 mV | 1.459 mV | 0.11 | 0.25 | glitch [A1=0 A2=0 B1=1] net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_width | 16 | 0 | 64 | 0.422 ps | 0.645 ps | 0.33 | 0.50 | glitch [A1=0 A2=0 B1=0] net short |
| sky130_fd_sc_hd__mux2_2 | delta_delay | 42 | 6 | 258 | 0.056 ps | 0.089 ps | 0.83 | 0.83 | A1->X positive_unate [A0=0 S=1] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__mux2_2 | glitch_peak | 16 | 0 | 64 | 0.312 mV | 1.157 mV | 0.20 | 0.19 | glitch [A0=1 A1=1 S=0] net short |
| sky130_fd_sc_hd__mux2_2 | glitch_width | 16 | 0 | 64 | 0.177 ps | 0.401 ps | 0.24 | 0.37 | glitch [A0=1 A1=1 S=0] net short |

## Errors at judged grid nodes

Every written table is judged at grid nodes of its own: those of largest predictive deviation over the bound, one on the largest-coupling row, one on the fastest-aggressor column of a glitch table and a few drawn with a fixed seed, each simulated. A table that misses at a node trains on that run and is judged again at fresh nodes, a fixed count of rounds; the runs it trained on are counted as refined and are no longer judged.

| cell | figure | tables written | node runs | refined on | judged nodes | worst table / bound | worst written track |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta_delay | 8 | 48 | 0 | 48 | 0.59 | A->Y negative_unate [-] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__clkinv_8 | glitch_peak | 4 | 55 | 0 | 55 | 0.22 | glitch [A=0] net long |
| sky130_fd_sc_hd__clkinv_8 | glitch_width | 4 | 55 | 0 | 55 | 0.48 | glitch [A=0] net long |
| sky130_fd_sc_hd__a21oi_1 | delta_delay | 26 | 540 | 169 | 198 | 0.95 | B1->Y negative_unate [A1=1 A2=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_peak | 16 | 224 | 0 | 224 | 0.57 | glitch [A1=0 A2=1 B1=0] net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_width | 16 | 224 | 0 | 224 | 0.79 | glitch [A1=0 A2=0 B1=0] net short |
| sky130_fd_sc_hd__mux2_2 | delta_delay | 42 | 396 | 56 | 272 | 0.95 | A0->X positive_unate [A1=0 S=0] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__mux2_2 | glitch_peak | 16 | 216 | 0 | 216 | 0.41 | glitch [A0=1 A1=1 S=1] net short |
| sky130_fd_sc_hd__mux2_2 | glitch_width | 16 | 216 | 0 | 216 | 0.87 | glitch [A0=1 A1=1 S=1] net short |
