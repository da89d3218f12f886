# sky130hd tt crosstalk

Made by `brisk-victim xtalk --kit sky130hd --corner tt` at commit d3c31ca and `brisk-victim xtalk-report --kit sky130hd --corner tt` at commit d3c31ca, from an empty cache unless the run counts say otherwise. The sweep columns come from `brisk-victim xtalk-sweep` (commit d118caa) where its results are in the build folder.

## Run counts

The study's runs include its anchor runs (the quiet victim at a few couplings), the runs that close each skew window at the largest coupling, the break scans and their halvings, its held-out runs and the receiver's pin capacitance. The written tables' points count one run per point of every delta-delay and glitch-peak grid, left-out tables included. The sweep simulates the same tables point by point from the study's start grid and refines them from its own runs by the writer's rule, counting every run. CPU seconds include child processes.

| cell | study runs | anchor, window, scan runs | written table points | sweep runs | study CPU s | sweep CPU s | cores | rounds |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 530 | 16, 8, 176 | 679 | 2181 | 730 | 2374 | 8 | 10 |
| sky130_fd_sc_hd__a21oi_1 | 4092 | 80, 40, 1837 | 234500 | not run | 3261 | not run | 8 | 10 |

## Stopping

A delta-delay track stops on its leave-one-out and last-round errors in delta delay, a glitch track on those in glitch peak and glitch width, each below the stop fraction of its bound, or else at its run or round limit. A run crossed 50 % more than once where the coupled victim was pushed back across half the swing.

| cell | kind | tracks | stopped by the rule | run limit | round limit | runs that crossed 50 % more than once | breaks |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta | 8 | 8 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | glitch | 4 | 2 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a21oi_1 | delta | 40 | 0 | 40 | 0 | 141 | 82 |
| sky130_fd_sc_hd__a21oi_1 | glitch | 16 | 11 | 5 | 0 | 0 | 0 |

## Breaks

A break is a jump of the delta delay against skew at the largest coupling that stayed beyond its bound through every halving of the scan's widest step. The bracket is the last interval of the halving.

| cell | track | coupling fF | bracket ps | width ps | delta before and after ps | crossings |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 283.8 to 287.8 | 3.94 | 21.4, 17.8 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 9.63 | 307.7 to 307.8 | 0.13 | 5.6, 5.5 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 315.9 to 316.0 | 0.13 | 4.2, 4.0 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 12 | 315.9 to 315.9 | 0.00 | 20.2, 20.2 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 315.9 to 316.4 | 0.51 | 52.6, 51.1 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 15 | 338.7 to 338.9 | 0.12 | 17.8, 17.2 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 346.1 to 346.5 | 0.38 | 87.3, 81.8 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 18.8 | 373.4 to 373.7 | 0.26 | 215.5, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 412.4 to 414.0 | 1.57 | 243.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 3.53 | 492.9 to 504.8 | 11.91 | 64.0, 49.4 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 4.41 | 552.8 to 553.2 | 0.32 | 10.7, 9.9 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 5.52 | 572.8 to 573.7 | 0.84 | 10.1, 3.4 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 6.89 | 617.3 to 617.8 | 0.53 | 226.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 704.1 to 708.2 | 4.14 | 287.5, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 818.8 to 819.9 | 1.06 | 369.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 972.7 to 976.0 | 3.32 | 482.4, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 1194.8 to 1197.1 | 2.27 | 652.9, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 1549.0 to 1553.0 | 3.95 | 943.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 3.03 | 314.0 to 317.4 | 3.37 | 11.4, 8.3 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 4.27 | 342.2 to 342.5 | 0.22 | 6.6, 6.2 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 6 | 370.0 to 371.3 | 1.38 | 47.3, 16.7 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 283.7 to 287.6 | 3.93 | 19.8, 16.2 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 9.63 | 306.9 to 307.0 | 0.12 | 4.3, 4.1 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 314.8 to 315.0 | 0.13 | 2.9, 2.7 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 12 | 315.8 to 315.8 | 0.00 | 16.6, 16.5 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 315.6 to 316.1 | 0.51 | 47.9, 46.5 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 15 | 338.4 to 338.5 | 0.12 | 9.4, 8.7 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 345.7 to 346.1 | 0.38 | 65.9, 60.2 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 18.8 | 371.6 to 371.9 | 0.26 | 215.5, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 411.7 to 413.3 | 1.56 | 243.6, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 1.45 | 483.7 to 491.8 | 8.11 | 13.3, 10.9 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 1.62 | 523.4 to 523.5 | 0.16 | 2.6, 2.6 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 1.81 | 524.1 to 524.3 | 0.21 | 4.0, 3.9 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 2.02 | 533.7 to 533.8 | 0.05 | 1.5, 1.5 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 2.26 | 537.8 to 538.1 | 0.29 | 1.5, 1.4 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 2.83 | 546.9 to 547.0 | 0.07 | 1.9, 1.8 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 3.53 | 544.6 to 556.7 | 12.07 | 20.1, 4.4 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 4.41 | 566.8 to 567.0 | 0.18 | 16.4, 16.0 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 5.52 | 589.0 to 589.7 | 0.70 | 10.4, 4.0 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 6.89 | 633.1 to 633.6 | 0.53 | 226.6, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 721.0 to 725.0 | 4.01 | 288.1, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 835.8 to 836.9 | 1.06 | 370.1, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 989.9 to 993.2 | 3.32 | 483.7, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 1212.3 to 1214.5 | 2.27 | 654.5, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 1566.8 to 1570.8 | 4.01 | 945.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 3.03 | 328.7 to 332.3 | 3.52 | 14.3, 11.0 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 4.27 | 358.4 to 358.7 | 0.23 | 9.5, 9.0 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 6 | 387.2 to 388.6 | 1.44 | 51.1, 17.8 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 3.53 | -67.4 to -58.8 | 8.60 | 29.4, 32.3 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 4.41 | 423.5 to 425.4 | 1.92 | 17.9, 15.9 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 5.52 | 423.2 to 425.4 | 2.20 | 53.6, 49.7 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 6.89 | 459.2 to 459.5 | 0.28 | 38.0, 36.7 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 491.3 to 495.8 | 4.43 | 209.6, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 574.6 to 575.3 | 0.76 | 268.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 682.8 to 685.0 | 2.25 | 347.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 834.7 to 836.2 | 1.50 | 461.0, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 1064.9 to 1067.9 | 2.99 | 643.8, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 6 | 296.4 to 297.4 | 1.09 | 19.0, 16.4 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 3.53 | -61.0 to -49.1 | 11.91 | 43.9, 49.6 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 4.41 | 525.5 to 527.9 | 2.37 | 33.2, 27.6 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 5.52 | 544.0 to 546.9 | 2.92 | 89.7, 69.1 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 6.89 | 599.4 to 599.9 | 0.56 | 226.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 680.9 to 687.2 | 6.23 | 286.6, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 801.0 to 802.1 | 1.08 | 369.1, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 954.5 to 957.9 | 3.34 | 482.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 1176.8 to 1179.1 | 2.27 | 652.8, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 1531.1 to 1535.1 | 3.95 | 943.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 3.03 | 295.1 to 298.4 | 3.39 | 13.1, 10.0 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 4.27 | 323.6 to 323.8 | 0.22 | 9.5, 9.1 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 6 | 351.2 to 352.6 | 1.39 | 74.9, 45.8 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 3.53 | -73.1 to -61.0 | 12.07 | 39.4, 45.1 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 4.41 | 532.4 to 534.9 | 2.53 | 62.6, 56.8 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 5.52 | 572.4 to 575.4 | 3.06 | 26.5, 1.2 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 6.89 | 618.6 to 619.1 | 0.54 | 226.6, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 8.61 | 703.7 to 710.0 | 6.37 | 287.5, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 10.8 | 821.4 to 822.5 | 1.08 | 370.1, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 13.4 | 976.9 to 980.3 | 3.33 | 484.3, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 16.8 | 1196.6 to 1198.9 | 2.27 | 653.7, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net long | 21 | 1552.8 to 1556.8 | 4.01 | 945.2, 0.0 | 3, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 3.03 | 312.4 to 316.0 | 3.53 | 15.0, 11.8 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 4.27 | 342.2 to 342.5 | 0.23 | 11.3, 10.8 | 1, 1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] input fall opposite victim 1.225e-10 aggressor 1.225e-10 net short | 6 | 371.1 to 372.5 | 1.44 | 69.0, 38.1 | 1, 1 |

## Errors at held-out points

Every track has its held-out points from a Sobol sequence with a seed of its own, plus points inside both ends of the skew window and beside each break at the largest coupling, never trained on. The model and the written table, read bilinearly, are judged against each run. The bound is max(5 %, 2 ps) for delta delay and glitch width and 30 mV for glitch peak. Tables left out stand in signoff/pending with their measured error.

| cell | figure | tables written | tables left out | points | model MAE | table MAE | worst model / bound | worst table / bound | worst written track |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta_delay | 8 | 0 | 48 | 0.033 ps | 0.055 ps | 0.18 | 0.19 | A->Y negative_unate [-] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__clkinv_8 | glitch_peak | 4 | 0 | 16 | 2.019 mV | 1.729 mV | 0.28 | 0.32 | glitch [A=0] net short |
| sky130_fd_sc_hd__clkinv_8 | glitch_width | 4 | 0 | 16 | 0.253 ps | 0.300 ps | 0.24 | 0.30 | glitch [A=1] net short |
| sky130_fd_sc_hd__a21oi_1 | delta_delay | 11 | 29 | 66 | 0.272 ps | 0.290 ps | 0.96 | 0.85 | B1->Y negative_unate [A1=0 A2=0] input rise opposite victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_peak | 16 | 0 | 64 | 0.409 mV | 1.362 mV | 0.08 | 0.25 | glitch [A1=1 A2=0 B1=0] net short |
| sky130_fd_sc_hd__a21oi_1 | glitch_width | 16 | 0 | 64 | 0.263 ps | 0.742 ps | 0.24 | 0.49 | glitch [A1=0 A2=0 B1=0] net short |
