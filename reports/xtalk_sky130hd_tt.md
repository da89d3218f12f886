# sky130hd tt crosstalk

Made by `brisk-victim xtalk --kit sky130hd --corner tt` at commit 92a83ca and `brisk-victim xtalk-report --kit sky130hd --corner tt` at commit 5cfec27, from an empty cache unless the run counts say otherwise. The sweep columns come from `brisk-victim xtalk-sweep` (commit none) where its results are in the build folder.

## Run counts

The study's runs include its anchor runs (the quiet victim at a few couplings), the runs that close each skew window at the largest coupling, the break scans and their halvings, its held-out runs and the receiver's pin capacitance. The written tables' points count one run per point of every delta-delay and glitch-peak grid, left-out tables included. The sweep simulates the same tables point by point from the study's start grid and refines them from its own runs by the writer's rule, counting every run. CPU seconds include child processes.

| cell | study runs | anchor, window, scan runs | written table points | sweep runs | study CPU s | sweep CPU s | cores | rounds |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 850 | 16, 8, 176 | 608 | not run | 645 | not run | 8 | 12 |
| sky130_fd_sc_hd__a21oi_1 | 5930 | 80, 40, 1353 | 52826 | not run | 2632 | not run | 8 | 10 |
| sky130_fd_sc_hd__mux2_2 | 5299 | 96, 48, 1056 | 8863 | not run | 2854 | not run | 8 | 10 |

## Stopping

A delta-delay track stops on its leave-one-out and last-round errors in delta delay, a glitch track on those in glitch peak and glitch width, each below the stop fraction of its bound, or else at its run or round limit. A run crossed 50 % more than once where the coupled victim was pushed back across half the swing.

| cell | kind | tracks | stopped by the rule | run limit | round limit | runs that crossed 50 % more than once | breaks |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta | 8 | 8 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | glitch | 4 | 1 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a21oi_1 | delta | 40 | 6 | 34 | 0 | 203 | 41 |
| sky130_fd_sc_hd__a21oi_1 | glitch | 16 | 16 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2_2 | delta | 48 | 26 | 22 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2_2 | glitch | 16 | 16 | 0 | 0 | 0 | 0 |

## Breaks

A break is a step of the delta delay against skew, found by halving the scan's widest step (one across which the count of 50 % crossings changes, where there is one), that is beyond its bound after the last halving and kept more than three quarters of its size through it, where a smooth slope's step halves. The bracket is the last interval of the halving, in skew from the quiet victim's 50 % point at the measured node.

| cell | track | coupling fF | bracket ps | width ps | delta before and after ps | crossings |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 140.1 to 141.7 | 1.57 | 243.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 177.4 to 189.3 | 11.91 | 286.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 266.6 to 267.4 | 0.80 | 369.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 380.6 to 383.2 | 2.61 | 482.8, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 15 | 456.6 to 457.2 | 0.67 | 558.7, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 550.9 to 552.7 | 1.81 | 653.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 18.8 | 674.7 to 675.8 | 1.15 | 776.7, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 840.4 to 844.4 | 3.95 | 943.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 141.3 to 142.8 | 1.56 | 243.6, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 182.8 to 194.9 | 12.07 | 287.5, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 9.63 | 224.0 to 224.3 | 0.34 | 326.1, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 267.8 to 268.6 | 0.78 | 370.1, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 12 | 319.8 to 320.2 | 0.45 | 422.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 379.9 to 382.5 | 2.59 | 483.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 15 | 457.7 to 458.4 | 0.68 | 560.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 551.4 to 553.2 | 1.82 | 654.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 18.8 | 674.8 to 676.0 | 1.15 | 777.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 842.8 to 846.8 | 4.01 | 945.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 105.9 to 114.5 | 8.60 | 209.5, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 166.2 to 166.8 | 0.55 | 268.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 244.7 to 246.4 | 1.71 | 347.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 15 | 296.7 to 297.2 | 0.45 | 398.8, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 359.4 to 360.6 | 1.17 | 461.6, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 18.8 | 438.2 to 439.0 | 0.72 | 540.4, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 541.5 to 544.5 | 2.99 | 643.8, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 177.4 to 189.3 | 11.91 | 286.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 266.6 to 267.4 | 0.80 | 369.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 380.6 to 383.2 | 2.61 | 482.8, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 15 | 456.6 to 457.2 | 0.67 | 558.7, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 550.9 to 552.7 | 1.81 | 653.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 18.8 | 674.7 to 675.8 | 1.15 | 776.7, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 840.4 to 844.4 | 3.95 | 943.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 182.8 to 194.9 | 12.07 | 287.5, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 9.63 | 224.0 to 224.3 | 0.34 | 326.1, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 267.8 to 268.6 | 0.78 | 370.1, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 12 | 319.8 to 320.2 | 0.45 | 422.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 379.9 to 382.5 | 2.59 | 483.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 15 | 457.7 to 458.4 | 0.68 | 559.9, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 551.4 to 553.2 | 1.82 | 654.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 18.8 | 674.8 to 676.0 | 1.15 | 777.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 842.8 to 846.8 | 4.01 | 945.2, 0.0 | 3, 1 |

## Errors at held-out points

Every track has its held-out points from a Sobol sequence with a seed of its own, plus points inside both ends of the skew window and beside each break at the largest coupling, never trained on. The model and the written table, read bilinearly, are judged against each run. The bound is max(5 %, 2 ps) for delta delay and glitch width and 30 mV for glitch peak. Tables left out stand in signoff/pending with their measured error.

| cell | figure | tables written | tables left out | points | model MAE | table MAE | worst model / bound | worst table / bound | worst written track |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta_delay | 8 | 0 | 48 | 0.010 ps | 0.051 ps | 0.03 | 0.28 | A->Y negative_unate [-] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__clkinv_8 | glitch_peak | 4 | 0 | 16 | 0.871 mV | 1.521 mV | 0.18 | 0.34 | glitch [A=0] net short |
| sky130_fd_sc_hd__clkinv_8 | glitch_width | 4 | 0 | 16 | 0.136 ps | 0.413 ps | 0.46 | 0.41 | glitch [A=0] net long |
| sky130_fd_sc_hd__a21oi_1 | delta_delay | 24 | 16 | 144 | 0.041 ps | 0.090 ps | 0.36 | 0.38 | B1->Y negative_unate [A1=0 A2=0] input rise same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_peak | 16 | 0 | 64 | 0.408 mV | 1.459 mV | 0.11 | 0.25 | glitch [A1=0 A2=0 B1=1] net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_width | 16 | 0 | 64 | 0.422 ps | 0.645 ps | 0.33 | 0.50 | glitch [A1=0 A2=0 B1=0] net short |
| sky130_fd_sc_hd__mux2_2 | delta_delay | 42 | 6 | 252 | 0.035 ps | 0.073 ps | 0.30 | 0.39 | A0->X positive_unate [A1=1 S=0] input rise same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__mux2_2 | glitch_peak | 16 | 0 | 64 | 0.312 mV | 1.157 mV | 0.20 | 0.19 | glitch [A0=1 A1=1 S=0] net short |
| sky130_fd_sc_hd__mux2_2 | glitch_width | 16 | 0 | 64 | 0.177 ps | 0.401 ps | 0.24 | 0.37 | glitch [A0=1 A1=1 S=0] net short |

## Errors at judged grid nodes

Every written table is judged at grid nodes of its own: those of largest predictive deviation over the bound, one on the largest-coupling row, one on the fastest-aggressor column of a glitch table and a few drawn with a fixed seed, each simulated. A table that misses at a node trains on that run and is judged again at fresh nodes, a fixed count of rounds; the runs it trained on are counted as refined and are no longer judged.

| cell | figure | tables written | node runs | refined on | judged nodes | worst table / bound | worst written track |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta_delay | 8 | 54 | 2 | 52 | 0.62 | A->Y negative_unate [-] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__clkinv_8 | glitch_peak | 4 | 55 | 0 | 55 | 0.22 | glitch [A=0] net long |
| sky130_fd_sc_hd__clkinv_8 | glitch_width | 4 | 55 | 0 | 55 | 0.48 | glitch [A=0] net long |
| sky130_fd_sc_hd__a21oi_1 | delta_delay | 24 | 534 | 157 | 182 | 0.94 | B1->Y negative_unate [A1=0 A2=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_peak | 16 | 224 | 0 | 224 | 0.57 | glitch [A1=0 A2=1 B1=0] net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_width | 16 | 224 | 0 | 224 | 0.79 | glitch [A1=0 A2=0 B1=0] net short |
| sky130_fd_sc_hd__mux2_2 | delta_delay | 42 | 414 | 93 | 267 | 0.99 | A1->X positive_unate [A0=0 S=1] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__mux2_2 | glitch_peak | 16 | 216 | 0 | 216 | 0.41 | glitch [A0=1 A1=1 S=1] net short |
| sky130_fd_sc_hd__mux2_2 | glitch_width | 16 | 216 | 0 | 216 | 0.87 | glitch [A0=1 A1=1 S=1] net short |
