# sky130hd tt

Made by `brisk-victim characterise --kit sky130hd --corner tt` and `brisk-victim report --kit sky130hd --corner tt` at commit a521e76, from an empty cache unless the run counts say otherwise.

## Run counts

Brute force here is one run per point of each arc's written delay and transition grids, side state and input edge, with the kit's own grid beside it. Both are given for information, because the written grids come from the model; the cost is judged against the sweep in the benchmark report. Timing runs include the held-out runs.

| cell | timing runs | brute force, written grids | share | brute force, kit grid | pin capacitance runs | rounds | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 96 | 308 | 0.31 | 98 | 1 | 4 | 36 | 25 |
| sky130_fd_sc_hd__a21oi_1 | 440 | 1102 | 0.40 | 490 | 3 | 4 | 52 | 32 |

## Stopping

An arc and input edge stops by the stop rule once the leave-one-out residuals of its training points and the errors of its last round's points, predicted before they were run, are all below 0.5 of their bounds in delay and transition, or else at its run or round limit. The worst figure is the one the last check found.

| cell | arc | input | training runs | stopped by | rounds | worst / bound | worst figure |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | rise | 36 | run limit | 4 | 1.03 | leave-one-out delay |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | fall | 36 | run limit | 4 | 1.09 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | rise | 36 | stop rule | 4 | 0.46 | leave-one-out delay |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | fall | 36 | run limit | 4 | 0.75 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | rise | 28 | stop rule | 2 | 0.42 | leave-one-out delay |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | fall | 24 | stop rule | 1 | 0.38 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | rise | 32 | stop rule | 3 | 0.29 | last round delay |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | fall | 28 | stop rule | 2 | 0.50 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | rise | 32 | stop rule | 3 | 0.25 | last round delay |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | fall | 36 | run limit | 4 | 1.10 | leave-one-out transition |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | rise | 32 | stop rule | 3 | 0.39 | leave-one-out delay |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | fall | 36 | run limit | 4 | 0.67 | leave-one-out transition |

## Errors at held-out points

Each timing group and input edge has its held-out locations from a Sobol sequence with a seed of its own plus points on the lightest-load row and the fastest-transition column, simulated for every side state and never trained on. Each state's model is judged against its own run. The bound is 5 % or 2 ps, whichever is larger.

| cell | arc | input | points | delay MAE ps | delay MARE % | slew MAE ps | slew MARE % | worst / bound |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | rise | 12 | 0.44 | 0.94 | 0.51 | 1.02 | 0.43 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | fall | 12 | 0.64 | 0.63 | 0.78 | 1.23 | 0.33 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | rise | 12 | 0.15 | 0.21 | 0.12 | 0.21 | 0.16 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | fall | 12 | 0.65 | 0.27 | 0.51 | 0.27 | 0.15 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | rise | 12 | 0.16 | 0.12 | 0.28 | 0.22 | 0.08 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | fall | 12 | 1.05 | 0.77 | 0.19 | 0.14 | 0.52 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | rise | 12 | 0.18 | 0.72 | 0.14 | 0.42 | 0.50 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | fall | 12 | 0.33 | 0.37 | 0.52 | 0.48 | 0.47 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | rise | 12 | 0.20 | 1.10 | 0.13 | 0.37 | 0.30 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | fall | 12 | 0.36 | 0.23 | 0.49 | 0.58 | 0.46 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | rise | 12 | 0.13 | 0.55 | 0.25 | 0.62 | 0.39 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | fall | 12 | 0.78 | 0.26 | 0.73 | 0.25 | 0.16 |

## Written tables at held-out points

Each written table, read bilinearly on its grid, against the largest run value of its figure over the side states at every held-out location of its group.

| cell | timing group | worst / bound | where |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate | 0.40 | A->Y negative_unate cell_fall input rise at 0.05814 ns, 0.1306 pF |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate | 0.40 | A1->Y negative_unate cell_rise input fall at 0.4242 ns, 0.0005 pF |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate | 0.43 | A2->Y negative_unate cell_rise input fall at 0.0311 ns, 0.0005 pF |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | 0.39 | B1->Y negative_unate fall_transition input rise at 0.04961 ns, 0.0005 pF |

## Pin capacitance

| cell | pin | rise fF | fall fF |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A | 17.99 | 17.97 |
| sky130_fd_sc_hd__a21oi_1 | A1 | 2.02 | 2.02 |
| sky130_fd_sc_hd__a21oi_1 | A2 | 1.99 | 1.97 |
| sky130_fd_sc_hd__a21oi_1 | B1 | 2.06 | 2.05 |
