# sky130hd tt

Made by `brisk-victim characterise --kit sky130hd --corner tt` and `brisk-victim report --kit sky130hd --corner tt` at commit 0d275b7, from an empty cache unless the run counts say otherwise.

## Run counts

Brute force is one run per point of each arc's written delay and transition grids, side state and input edge; the kit's own grid is given beside it. Timing runs include the held-out runs.

| cell | timing runs | brute force, written grids | share | brute force, kit grid | pin capacitance runs | rounds | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 96 | 308 | 0.31 | 98 | 1 | 2 | 44 | 30 |
| sky130_fd_sc_hd__a21oi_1 | 480 | 1092 | 0.44 | 490 | 3 | 2 | 123 | 109 |

## Errors at held-out points

Each timing group and input edge has its held-out locations from a Sobol sequence with a seed of its own plus points on the lightest-load row and the fastest-transition column, simulated for every side state and never trained on. Each state's model is judged against its own run. The bound is 5 % or 2 ps, whichever is larger.

| cell | arc | input | points | delay MAE ps | delay MARE % | slew MAE ps | slew MARE % | worst / bound |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | rise | 12 | 0.42 | 0.73 | 0.19 | 0.90 | 0.23 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | fall | 12 | 0.54 | 0.57 | 1.02 | 1.43 | 0.40 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | rise | 12 | 0.14 | 0.16 | 0.06 | 0.11 | 0.08 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | fall | 12 | 0.34 | 0.24 | 0.35 | 0.50 | 0.45 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | rise | 12 | 0.17 | 0.11 | 0.15 | 0.11 | 0.04 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | fall | 12 | 0.07 | 0.04 | 0.16 | 0.13 | 0.14 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | rise | 12 | 0.07 | 0.25 | 0.04 | 0.20 | 0.12 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | fall | 12 | 0.14 | 0.13 | 0.32 | 0.31 | 0.24 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | rise | 12 | 0.06 | 0.22 | 0.07 | 0.28 | 0.09 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | fall | 12 | 0.20 | 0.14 | 0.40 | 0.38 | 0.44 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | rise | 12 | 0.08 | 0.23 | 0.17 | 0.58 | 0.42 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | fall | 12 | 0.55 | 0.13 | 0.77 | 0.36 | 0.31 |

## Written tables at held-out points

Each written table, read bilinearly on its grid, against the largest run value of its figure over the side states at every held-out location of its group.

| cell | timing group | worst / bound | where |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate | 0.49 | A->Y negative_unate rise_transition input fall at 0.2339 ns, 0.1891 pF |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate | 0.40 | A1->Y negative_unate cell_rise input fall at 0.4242 ns, 0.0005 pF |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate | 0.35 | A2->Y negative_unate fall_transition input rise at 1.207 ns, 0.02056 pF |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | 0.56 | B1->Y negative_unate rise_transition input fall at 0.07524 ns, 0.001178 pF |

## Pin capacitance

| cell | pin | rise fF | fall fF |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A | 17.99 | 17.97 |
| sky130_fd_sc_hd__a21oi_1 | A1 | 2.02 | 2.02 |
| sky130_fd_sc_hd__a21oi_1 | A2 | 1.99 | 1.97 |
| sky130_fd_sc_hd__a21oi_1 | B1 | 2.06 | 2.05 |
