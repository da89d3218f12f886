# sky130hd tt

Made by `brisk-victim characterise --kit sky130hd --corner tt` and `brisk-victim report --kit sky130hd --corner tt` at commit 05e9260, from an empty cache unless the run counts say otherwise.

## Run counts

Brute force here is one run per point of each arc's written delay and transition grids, side state and input edge, with the kit's own grid beside it. Both are given for information, because the written grids come from the model; the cost is judged against the sweep in the benchmark report. Timing runs include the held-out runs.

| cell | timing runs | brute force, written grids | share | brute force, kit grid | pin capacitance runs | rounds | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 96 | 308 | 0.31 | 98 | 1 | 4 | 64 | 42 |
| sky130_fd_sc_hd__a21oi_1 | 452 | 1102 | 0.41 | 490 | 3 | 4 | 110 | 76 |
| sky130_fd_sc_hd__mux2_2 | 562 | 711 | 0.79 | 588 | 3 | 4 | 264 | 162 |
| sky130_fd_sc_hd__fa_1 | 1587 | 1946 | 0.82 | 3276 | 3 | 4 | 1046 | 617 |
| sky130_fd_sc_hd__nand2_1 | 192 | 544 | 0.35 | 196 | 2 | 4 | 32 | 23 |
| sky130_fd_sc_hd__buf_1 | 88 | 119 | 0.74 | 98 | 1 | 4 | 17 | 12 |

## Stopping

An arc and input edge stops by the stop rule once the leave-one-out residuals of its training points and the errors of its last round's points, predicted before they were run, are all below 0.5 of their bounds in delay and transition, or else at its run or round limit. The worst figure is the one the last check found.

| cell | arc | input | training runs | stopped by | rounds | worst / bound | worst figure |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | rise | 36 | run limit | 4 | 1.03 | leave-one-out transition |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | fall | 36 | run limit | 4 | 1.67 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | rise | 28 | stop rule | 2 | 0.45 | last round delay |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | fall | 36 | run limit | 4 | 0.79 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | rise | 32 | stop rule | 3 | 0.46 | leave-one-out delay |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | fall | 28 | stop rule | 2 | 0.45 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | rise | 32 | stop rule | 3 | 0.40 | last round delay |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | fall | 32 | stop rule | 3 | 0.38 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | rise | 36 | stop rule | 4 | 0.36 | leave-one-out delay |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | fall | 36 | run limit | 4 | 1.11 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | rise | 36 | run limit | 4 | 0.62 | leave-one-out delay |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | fall | 36 | run limit | 4 | 0.64 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=0 S=0] | rise | 28 | stop rule | 2 | 0.14 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=0 S=0] | fall | 36 | run limit | 4 | 0.56 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=1 S=0] | rise | 24 | stop rule | 1 | 0.21 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=1 S=0] | fall | 24 | stop rule | 1 | 0.47 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=0 S=1] | rise | 28 | stop rule | 2 | 0.14 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=0 S=1] | fall | 24 | stop rule | 1 | 0.28 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=1 S=1] | rise | 24 | stop rule | 1 | 0.15 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=1 S=1] | fall | 24 | stop rule | 1 | 0.34 | last round transition |
| sky130_fd_sc_hd__mux2_2 | S->X positive_unate [A0=0 A1=1] | rise | 24 | stop rule | 1 | 0.31 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | S->X positive_unate [A0=0 A1=1] | fall | 36 | run limit | 4 | 0.76 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | S->X negative_unate [A0=1 A1=0] | rise | 36 | stop rule | 4 | 0.45 | leave-one-out transition |
| sky130_fd_sc_hd__mux2_2 | S->X negative_unate [A0=1 A1=0] | fall | 36 | stop rule | 4 | 0.25 | leave-one-out delay |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate [B=0 CIN=1] | rise | 24 | stop rule | 1 | 0.25 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate [B=0 CIN=1] | fall | 28 | stop rule | 2 | 0.46 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate [B=1 CIN=0] | rise | 24 | stop rule | 1 | 0.39 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate [B=1 CIN=0] | fall | 28 | stop rule | 2 | 0.35 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate [A=0 CIN=1] | rise | 24 | stop rule | 1 | 0.30 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate [A=0 CIN=1] | fall | 36 | run limit | 4 | 0.86 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate [A=1 CIN=0] | rise | 24 | stop rule | 1 | 0.35 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate [A=1 CIN=0] | fall | 24 | stop rule | 1 | 0.49 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate [A=0 B=1] | rise | 36 | run limit | 4 | 0.62 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate [A=0 B=1] | fall | 36 | stop rule | 4 | 0.49 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate [A=1 B=0] | rise | 24 | stop rule | 1 | 0.45 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate [A=1 B=0] | fall | 36 | run limit | 4 | 1.41 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate [B=0 CIN=0] | rise | 24 | stop rule | 1 | 0.11 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate [B=0 CIN=0] | fall | 24 | stop rule | 1 | 0.45 | last round transition |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate [B=0 CIN=1] | rise | 24 | stop rule | 1 | 0.19 | last round transition |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate [B=0 CIN=1] | fall | 24 | stop rule | 1 | 0.19 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate [B=1 CIN=0] | rise | 24 | stop rule | 1 | 0.41 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate [B=1 CIN=0] | fall | 24 | stop rule | 1 | 0.13 | last round transition |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate [B=1 CIN=1] | rise | 24 | stop rule | 1 | 0.20 | last round delay |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate [B=1 CIN=1] | fall | 24 | stop rule | 1 | 0.37 | last round transition |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate [A=0 CIN=0] | rise | 24 | stop rule | 1 | 0.25 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate [A=0 CIN=0] | fall | 28 | stop rule | 2 | 0.28 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate [A=0 CIN=1] | rise | 24 | stop rule | 1 | 0.40 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate [A=0 CIN=1] | fall | 36 | run limit | 4 | 0.56 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate [A=1 CIN=0] | rise | 24 | stop rule | 1 | 0.39 | last round transition |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate [A=1 CIN=0] | fall | 24 | stop rule | 1 | 0.11 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate [A=1 CIN=1] | rise | 24 | stop rule | 1 | 0.24 | last round transition |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate [A=1 CIN=1] | fall | 24 | stop rule | 1 | 0.49 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate [A=0 B=0] | rise | 36 | run limit | 4 | 0.59 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate [A=0 B=0] | fall | 36 | run limit | 4 | 0.61 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate [A=0 B=1] | rise | 28 | stop rule | 2 | 0.20 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate [A=0 B=1] | fall | 24 | stop rule | 1 | 0.35 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate [A=1 B=0] | rise | 24 | stop rule | 1 | 0.41 | last round transition |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate [A=1 B=0] | fall | 24 | stop rule | 1 | 0.25 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate [A=1 B=1] | rise | 24 | stop rule | 1 | 0.28 | leave-one-out transition |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate [A=1 B=1] | fall | 32 | stop rule | 3 | 0.41 | leave-one-out transition |
| sky130_fd_sc_hd__nand2_1 | A->Y negative_unate [B=1] | rise | 36 | run limit | 4 | 0.80 | leave-one-out delay |
| sky130_fd_sc_hd__nand2_1 | A->Y negative_unate [B=1] | fall | 36 | stop rule | 4 | 0.44 | leave-one-out transition |
| sky130_fd_sc_hd__nand2_1 | B->Y negative_unate [A=1] | rise | 36 | run limit | 4 | 0.64 | leave-one-out delay |
| sky130_fd_sc_hd__nand2_1 | B->Y negative_unate [A=1] | fall | 36 | stop rule | 4 | 0.48 | last round transition |
| sky130_fd_sc_hd__buf_1 | A->X positive_unate [-] | rise | 28 | stop rule | 2 | 0.44 | last round transition |
| sky130_fd_sc_hd__buf_1 | A->X positive_unate [-] | fall | 36 | run limit | 4 | 0.53 | leave-one-out delay |

## Errors at held-out points

Each timing group and input edge has its held-out locations from a Sobol sequence with a seed of its own plus points on the lightest-load row and the fastest-transition column, simulated for every side state and never trained on. Each state's model is judged against its own run. The bound is 5 % or 2 ps, whichever is larger.

| cell | arc | input | points | delay MAE ps | delay MARE % | slew MAE ps | slew MARE % | worst / bound |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | rise | 12 | 0.45 | 0.89 | 0.49 | 1.00 | 0.42 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | fall | 12 | 0.45 | 0.62 | 0.92 | 1.33 | 0.34 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | rise | 12 | 0.35 | 0.49 | 0.19 | 0.26 | 0.20 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | fall | 12 | 0.21 | 0.16 | 0.54 | 0.46 | 0.49 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | rise | 12 | 0.22 | 0.21 | 0.22 | 0.18 | 0.08 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | fall | 12 | 0.91 | 0.48 | 0.23 | 0.19 | 0.27 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | rise | 12 | 0.23 | 0.52 | 0.12 | 0.36 | 0.36 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | fall | 12 | 0.23 | 0.24 | 0.35 | 0.40 | 0.34 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | rise | 12 | 0.08 | 0.31 | 0.13 | 0.33 | 0.08 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | fall | 12 | 0.32 | 0.22 | 0.48 | 0.58 | 0.42 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | rise | 12 | 0.15 | 0.46 | 0.20 | 0.59 | 0.40 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | fall | 12 | 0.79 | 0.31 | 0.79 | 0.27 | 0.21 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=0 S=0] | rise | 12 | 0.09 | 0.04 | 0.13 | 0.10 | 0.04 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=0 S=0] | fall | 12 | 0.32 | 0.10 | 0.20 | 0.39 | 0.22 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=1 S=0] | rise | 12 | 0.12 | 0.06 | 0.09 | 0.08 | 0.07 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate [A1=1 S=0] | fall | 12 | 0.14 | 0.05 | 0.15 | 0.33 | 0.34 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=0 S=1] | rise | 12 | 0.27 | 0.10 | 0.23 | 0.13 | 0.16 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=0 S=1] | fall | 12 | 0.28 | 0.11 | 0.14 | 0.24 | 0.12 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=1 S=1] | rise | 12 | 0.24 | 0.09 | 0.27 | 0.29 | 0.16 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate [A0=1 S=1] | fall | 12 | 0.19 | 0.07 | 0.06 | 0.13 | 0.11 |
| sky130_fd_sc_hd__mux2_2 | S->X positive_unate [A0=0 A1=1] | rise | 12 | 0.33 | 0.15 | 0.22 | 0.44 | 0.28 |
| sky130_fd_sc_hd__mux2_2 | S->X positive_unate [A0=0 A1=1] | fall | 12 | 0.20 | 0.06 | 0.18 | 0.15 | 0.09 |
| sky130_fd_sc_hd__mux2_2 | S->X negative_unate [A0=1 A1=0] | rise | 12 | 0.24 | 0.07 | 0.08 | 0.07 | 0.04 |
| sky130_fd_sc_hd__mux2_2 | S->X negative_unate [A0=1 A1=0] | fall | 12 | 0.30 | 0.10 | 0.30 | 0.12 | 0.07 |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate [B=0 CIN=1] | rise | 12 | 0.29 | 0.14 | 0.18 | 0.17 | 0.10 |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate [B=0 CIN=1] | fall | 12 | 0.35 | 0.08 | 0.21 | 0.29 | 0.16 |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate [B=1 CIN=0] | rise | 12 | 0.32 | 0.17 | 0.33 | 0.36 | 0.19 |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate [B=1 CIN=0] | fall | 12 | 0.34 | 0.07 | 0.48 | 0.41 | 0.28 |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate [A=0 CIN=1] | rise | 12 | 0.38 | 0.17 | 0.60 | 0.81 | 0.32 |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate [A=0 CIN=1] | fall | 12 | 0.33 | 0.08 | 0.25 | 0.34 | 0.31 |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate [A=1 CIN=0] | rise | 12 | 0.33 | 0.16 | 0.27 | 0.36 | 0.20 |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate [A=1 CIN=0] | fall | 12 | 0.32 | 0.08 | 0.32 | 0.32 | 0.19 |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate [A=0 B=1] | rise | 12 | 0.52 | 0.33 | 0.33 | 0.79 | 0.77 |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate [A=0 B=1] | fall | 12 | 0.36 | 0.09 | 0.35 | 0.41 | 0.22 |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate [A=1 B=0] | rise | 12 | 0.34 | 0.20 | 0.24 | 0.48 | 0.32 |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate [A=1 B=0] | fall | 12 | 0.27 | 0.07 | 0.37 | 0.51 | 0.43 |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate [B=0 CIN=0] | rise | 12 | 0.14 | 0.08 | 0.11 | 0.33 | 0.12 |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate [B=0 CIN=0] | fall | 12 | 0.26 | 0.05 | 0.14 | 0.18 | 0.14 |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate [B=0 CIN=1] | rise | 12 | 0.32 | 0.08 | 0.19 | 0.29 | 0.15 |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate [B=0 CIN=1] | fall | 12 | 0.26 | 0.05 | 0.10 | 0.12 | 0.07 |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate [B=1 CIN=0] | rise | 12 | 0.27 | 0.09 | 0.19 | 0.25 | 0.11 |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate [B=1 CIN=0] | fall | 12 | 0.29 | 0.06 | 0.07 | 0.12 | 0.05 |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate [B=1 CIN=1] | rise | 12 | 0.21 | 0.12 | 0.11 | 0.19 | 0.07 |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate [B=1 CIN=1] | fall | 12 | 0.25 | 0.06 | 0.27 | 0.23 | 0.13 |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate [A=0 CIN=0] | rise | 12 | 0.15 | 0.13 | 0.26 | 0.30 | 0.19 |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate [A=0 CIN=0] | fall | 12 | 0.45 | 0.11 | 0.22 | 0.36 | 0.53 |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate [A=0 CIN=1] | rise | 12 | 0.42 | 0.10 | 0.13 | 0.23 | 0.25 |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate [A=0 CIN=1] | fall | 12 | 0.31 | 0.04 | 0.21 | 0.16 | 0.08 |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate [A=1 CIN=0] | rise | 12 | 0.41 | 0.11 | 0.18 | 0.26 | 0.09 |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate [A=1 CIN=0] | fall | 12 | 0.53 | 0.08 | 0.24 | 0.39 | 0.28 |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate [A=1 CIN=1] | rise | 12 | 0.18 | 0.09 | 0.16 | 0.19 | 0.15 |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate [A=1 CIN=1] | fall | 12 | 0.27 | 0.09 | 0.38 | 0.51 | 0.22 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate [A=0 B=0] | rise | 12 | 0.21 | 0.11 | 0.25 | 0.50 | 0.47 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate [A=0 B=0] | fall | 12 | 0.36 | 0.08 | 0.30 | 0.25 | 0.22 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate [A=0 B=1] | rise | 12 | 0.51 | 0.14 | 0.20 | 0.34 | 0.37 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate [A=0 B=1] | fall | 12 | 0.68 | 0.13 | 0.17 | 0.12 | 0.07 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate [A=1 B=0] | rise | 12 | 0.27 | 0.08 | 0.22 | 0.40 | 0.25 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate [A=1 B=0] | fall | 12 | 0.47 | 0.10 | 0.15 | 0.31 | 0.21 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate [A=1 B=1] | rise | 12 | 0.45 | 0.17 | 0.25 | 0.21 | 0.13 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate [A=1 B=1] | fall | 12 | 0.15 | 0.04 | 0.27 | 0.30 | 0.17 |
| sky130_fd_sc_hd__nand2_1 | A->Y negative_unate [B=1] | rise | 12 | 0.47 | 1.03 | 0.44 | 1.00 | 0.51 |
| sky130_fd_sc_hd__nand2_1 | A->Y negative_unate [B=1] | fall | 12 | 0.63 | 0.46 | 0.25 | 0.56 | 0.31 |
| sky130_fd_sc_hd__nand2_1 | B->Y negative_unate [A=1] | rise | 12 | 0.81 | 0.53 | 0.87 | 0.54 | 0.22 |
| sky130_fd_sc_hd__nand2_1 | B->Y negative_unate [A=1] | fall | 12 | 0.35 | 0.24 | 0.19 | 0.18 | 0.11 |
| sky130_fd_sc_hd__buf_1 | A->X positive_unate [-] | rise | 12 | 0.65 | 0.28 | 0.31 | 0.62 | 0.30 |
| sky130_fd_sc_hd__buf_1 | A->X positive_unate [-] | fall | 12 | 0.28 | 0.22 | 0.08 | 0.27 | 0.11 |

## Written tables at held-out points

Each written table, read bilinearly on its grid, against the largest run value of its figure over the side states at every held-out location of its group.

| cell | timing group | worst / bound | where |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate | 0.39 | A->Y negative_unate rise_transition input fall at 1.01 ns, 0.3793 pF |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate | 0.42 | A1->Y negative_unate rise_transition input fall at 0.1388 ns, 0.000976 pF |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate | 0.34 | A2->Y negative_unate rise_transition input fall at 0.1724 ns, 0.004158 pF |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | 0.40 | B1->Y negative_unate fall_transition input rise at 0.04961 ns, 0.0005 pF |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate | 0.39 | A0->X positive_unate fall_transition input fall at 0.4242 ns, 0.0005 pF |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate | 0.34 | A1->X positive_unate fall_transition input fall at 0.1724 ns, 0.007491 pF |
| sky130_fd_sc_hd__mux2_2 | S->X negative_unate | 0.28 | S->X negative_unate cell_fall input rise at 1.115 ns, 0.0005 pF |
| sky130_fd_sc_hd__mux2_2 | S->X positive_unate | 0.40 | S->X positive_unate cell_rise input rise at 0.4317 ns, 0.0005081 pF |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate | 0.37 | A->COUT positive_unate fall_transition input fall at 0.4242 ns, 0.0005 pF |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate | 0.43 | A->SUM negative_unate fall_transition input rise at 0.4888 ns, 0.00548 pF |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate | 0.22 | A->SUM positive_unate fall_transition input fall at 0.01271 ns, 0.005456 pF |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate | 0.39 | B->COUT positive_unate fall_transition input fall at 0.1724 ns, 0.005707 pF |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate | 0.37 | B->SUM negative_unate fall_transition input rise at 0.08818 ns, 0.005271 pF |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate | 0.69 | B->SUM positive_unate fall_transition input fall at 0.508 ns, 0.0005 pF |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate | 0.83 | CIN->COUT positive_unate rise_transition input rise at 0.6942 ns, 0.0005 pF |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate | 0.49 | CIN->SUM negative_unate fall_transition input rise at 0.3971 ns, 0.001808 pF |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate | 0.34 | CIN->SUM positive_unate cell_fall input fall at 1.1 ns, 0.0005 pF |
| sky130_fd_sc_hd__nand2_1 | A->Y negative_unate | 0.45 | A->Y negative_unate rise_transition input fall at 0.0343 ns, 0.0005 pF |
| sky130_fd_sc_hd__nand2_1 | B->Y negative_unate | 0.27 | B->Y negative_unate cell_fall input rise at 0.2413 ns, 0.0005 pF |
| sky130_fd_sc_hd__buf_1 | A->X positive_unate | 0.41 | A->X positive_unate cell_fall input fall at 0.4242 ns, 0.0005 pF |

## Side states

Where several side states sensitise a timing group, each table holds the slowest state at every point. Each state's model values are given at the middle point of the kit grid, with the largest share by which its delay lies below the slowest state's anywhere on that grid.

| cell | timing group | input | side state | delay ps | slew ps | at | below the slowest, % |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | fall | A1=0 A2=0 | 137.93 | 110.37 | 0.1225 ns, 0.00609 pF | 50.2 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | fall | A1=0 A2=1 | 165.08 | 149.18 | 0.1225 ns, 0.00609 pF | 37.1 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | fall | A1=1 A2=0 | 183.74 | 163.49 | 0.1225 ns, 0.00609 pF | 0.0 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | rise | A1=0 A2=0 | 65.97 | 46.64 | 0.1225 ns, 0.00609 pF | 21.2 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | rise | A1=0 A2=1 | 66.48 | 46.42 | 0.1225 ns, 0.00609 pF | 22.9 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | rise | A1=1 A2=0 | 66.98 | 51.42 | 0.1225 ns, 0.00609 pF | 1.9 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate | fall | A1=0 S=0 | 249.60 | 66.96 | 0.1225 ns, 0.0122 pF | 10.6 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate | fall | A1=1 S=0 | 263.71 | 60.19 | 0.1225 ns, 0.0122 pF | 0.3 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate | rise | A1=0 S=0 | 182.78 | 77.56 | 0.1225 ns, 0.0122 pF | 0.0 |
| sky130_fd_sc_hd__mux2_2 | A0->X positive_unate | rise | A1=1 S=0 | 179.51 | 79.02 | 0.1225 ns, 0.0122 pF | 8.2 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate | fall | A0=0 S=1 | 249.74 | 67.08 | 0.1225 ns, 0.0122 pF | 10.6 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate | fall | A0=1 S=1 | 263.85 | 60.28 | 0.1225 ns, 0.0122 pF | 0.3 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate | rise | A0=0 S=1 | 182.82 | 77.58 | 0.1225 ns, 0.0122 pF | 0.0 |
| sky130_fd_sc_hd__mux2_2 | A1->X positive_unate | rise | A0=1 S=1 | 179.58 | 79.04 | 0.1225 ns, 0.0122 pF | 8.2 |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate | fall | B=0 CIN=1 | 334.75 | 79.67 | 0.1225 ns, 0.008848 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate | fall | B=1 CIN=0 | 331.74 | 79.51 | 0.1225 ns, 0.008848 pF | 1.9 |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate | rise | B=0 CIN=1 | 181.45 | 102.65 | 0.1225 ns, 0.008848 pF | 0.1 |
| sky130_fd_sc_hd__fa_1 | A->COUT positive_unate | rise | B=1 CIN=0 | 180.70 | 102.93 | 0.1225 ns, 0.008848 pF | 0.9 |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate | fall | B=0 CIN=1 | 439.55 | 103.70 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate | fall | B=1 CIN=0 | 435.32 | 102.24 | 0.1225 ns, 0.008822 pF | 1.3 |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate | rise | B=0 CIN=1 | 325.84 | 67.52 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | A->SUM negative_unate | rise | B=1 CIN=0 | 301.63 | 75.51 | 0.1225 ns, 0.008822 pF | 12.9 |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate | fall | B=0 CIN=0 | 408.38 | 85.43 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate | fall | B=1 CIN=1 | 316.88 | 69.25 | 0.1225 ns, 0.008822 pF | 28.6 |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate | rise | B=0 CIN=0 | 173.88 | 102.42 | 0.1225 ns, 0.008822 pF | 22.9 |
| sky130_fd_sc_hd__fa_1 | A->SUM positive_unate | rise | B=1 CIN=1 | 191.31 | 104.47 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate | fall | A=0 CIN=1 | 336.56 | 79.73 | 0.1225 ns, 0.008848 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate | fall | A=1 CIN=0 | 303.15 | 82.88 | 0.1225 ns, 0.008848 pF | 17.8 |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate | rise | A=0 CIN=1 | 182.79 | 104.75 | 0.1225 ns, 0.008848 pF | 14.1 |
| sky130_fd_sc_hd__fa_1 | B->COUT positive_unate | rise | A=1 CIN=0 | 187.41 | 103.26 | 0.1225 ns, 0.008848 pF | 0.5 |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate | fall | A=0 CIN=1 | 439.24 | 103.71 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate | fall | A=1 CIN=0 | 412.74 | 103.08 | 0.1225 ns, 0.008822 pF | 14.1 |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate | rise | A=0 CIN=1 | 344.05 | 69.28 | 0.1225 ns, 0.008822 pF | 1.1 |
| sky130_fd_sc_hd__fa_1 | B->SUM negative_unate | rise | A=1 CIN=0 | 307.04 | 74.37 | 0.1225 ns, 0.008822 pF | 20.0 |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate | fall | A=0 CIN=0 | 407.01 | 85.98 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate | fall | A=1 CIN=1 | 289.66 | 67.70 | 0.1225 ns, 0.008822 pF | 35.7 |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate | rise | A=0 CIN=0 | 169.85 | 101.46 | 0.1225 ns, 0.008822 pF | 23.9 |
| sky130_fd_sc_hd__fa_1 | B->SUM positive_unate | rise | A=1 CIN=1 | 193.82 | 104.56 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate | fall | A=0 B=1 | 318.24 | 79.69 | 0.1225 ns, 0.008848 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate | fall | A=1 B=0 | 293.31 | 86.10 | 0.1225 ns, 0.008848 pF | 13.9 |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate | rise | A=0 B=1 | 184.55 | 103.87 | 0.1225 ns, 0.008848 pF | 4.9 |
| sky130_fd_sc_hd__fa_1 | CIN->COUT positive_unate | rise | A=1 B=0 | 183.38 | 102.81 | 0.1225 ns, 0.008848 pF | 0.7 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate | fall | A=0 B=1 | 420.95 | 102.37 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate | fall | A=1 B=0 | 402.86 | 103.19 | 0.1225 ns, 0.008822 pF | 6.0 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate | rise | A=0 B=1 | 345.70 | 69.44 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM negative_unate | rise | A=1 B=0 | 318.68 | 67.57 | 0.1225 ns, 0.008822 pF | 9.7 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate | fall | A=0 B=0 | 384.44 | 85.71 | 0.1225 ns, 0.008822 pF | 0.0 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate | fall | A=1 B=1 | 262.84 | 73.22 | 0.1225 ns, 0.008822 pF | 44.8 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate | rise | A=0 B=0 | 170.68 | 103.01 | 0.1225 ns, 0.008822 pF | 31.6 |
| sky130_fd_sc_hd__fa_1 | CIN->SUM positive_unate | rise | A=1 B=1 | 195.90 | 104.54 | 0.1225 ns, 0.008822 pF | 0.0 |

## Pin capacitance

| cell | pin | rise fF | fall fF |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A | 18.01 | 17.97 |
| sky130_fd_sc_hd__a21oi_1 | A1 | 2.03 | 2.02 |
| sky130_fd_sc_hd__a21oi_1 | A2 | 1.99 | 1.97 |
| sky130_fd_sc_hd__a21oi_1 | B1 | 2.06 | 2.05 |
| sky130_fd_sc_hd__mux2_2 | A0 | 1.33 | 1.33 |
| sky130_fd_sc_hd__mux2_2 | A1 | 1.33 | 1.33 |
| sky130_fd_sc_hd__mux2_2 | S | 2.62 | 2.60 |
| sky130_fd_sc_hd__fa_1 | A | 3.92 | 3.86 |
| sky130_fd_sc_hd__fa_1 | B | 3.70 | 3.70 |
| sky130_fd_sc_hd__fa_1 | CIN | 2.38 | 2.43 |
| sky130_fd_sc_hd__nand2_1 | A | 2.05 | 2.05 |
| sky130_fd_sc_hd__nand2_1 | B | 2.03 | 2.00 |
| sky130_fd_sc_hd__buf_1 | A | 1.64 | 1.64 |

## Kit median

`signoff run signoff/sky130hd-sample.toml` on this build ended in SIGNOFF PASS. Its reference check compares every delay and slew entry of the written library with the kit's own table at the same index and gives the median relative difference, 12.78 % over 5353 entries (kit_median_error_tt_plain_pct, bound 25 % on the plain netlist). Each cell's median is taken here from signoff's reference table by the same definition, and the median of all its entries agrees with signoff's figure.

| cell | entries | median % |
|---|---|---|
| sky130_fd_sc_hd__a21oi_1 | 958 | 5.90 |
| sky130_fd_sc_hd__buf_1 | 217 | 12.35 |
| sky130_fd_sc_hd__clkinv_8 | 560 | 16.73 |
| sky130_fd_sc_hd__fa_1 | 1855 | 17.86 |
| sky130_fd_sc_hd__mux2_2 | 863 | 12.62 |
| sky130_fd_sc_hd__nand2_1 | 900 | 8.24 |
