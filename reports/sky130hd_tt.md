# sky130hd tt

Made by `brisk-victim characterise --kit sky130hd --corner tt` and `brisk-victim report --kit sky130hd --corner tt` at commit 2f4058e, from an empty cache unless the run counts say otherwise.

## Run counts

| cell | timing runs | brute force | pin capacitance runs | rounds | CPU s | wall s |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 92 | 98 | 1 | 3 | 37 | 23 |
| sky130_fd_sc_hd__a21oi_1 | 460 | 490 | 3 | 3 | 167 | 93 |

## Errors at unseen points

Each arc and input edge has six points from a Sobol sequence with a seed of its own, simulated and never trained on. The bound is 5 % or 2 ps, whichever is larger.

| cell | arc | input | points | delay MAE ps | delay MARE % | slew MAE ps | slew MARE % | worst / bound |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | rise | 6 | 0.87 | 0.61 | 1.14 | 0.33 | 0.30 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate [-] | fall | 6 | 0.95 | 0.69 | 2.21 | 1.98 | 0.50 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | rise | 6 | 0.48 | 0.20 | 0.34 | 0.25 | 0.10 |
| sky130_fd_sc_hd__a21oi_1 | A1->Y negative_unate [A2=1 B1=0] | fall | 6 | 1.34 | 0.38 | 2.04 | 1.08 | 0.46 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | rise | 6 | 0.31 | 0.19 | 0.67 | 0.50 | 0.25 |
| sky130_fd_sc_hd__a21oi_1 | A2->Y negative_unate [A1=1 B1=0] | fall | 6 | 0.74 | 0.43 | 1.37 | 0.70 | 0.45 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | rise | 6 | 0.14 | 0.28 | 0.16 | 0.33 | 0.25 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=0] | fall | 6 | 0.78 | 0.41 | 0.51 | 0.57 | 0.37 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | rise | 6 | 0.50 | 0.38 | 1.11 | 0.91 | 0.38 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=0 A2=1] | fall | 6 | 0.67 | 0.12 | 2.14 | 0.27 | 0.18 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | rise | 6 | 0.62 | 0.33 | 0.89 | 0.47 | 0.26 |
| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate [A1=1 A2=0] | fall | 6 | 1.60 | 0.32 | 0.68 | 0.29 | 0.15 |

## Pin capacitance

| cell | pin | rise fF | fall fF |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A | 17.99 | 17.95 |
| sky130_fd_sc_hd__a21oi_1 | A1 | 2.03 | 2.02 |
| sky130_fd_sc_hd__a21oi_1 | A2 | 1.99 | 1.97 |
| sky130_fd_sc_hd__a21oi_1 | B1 | 2.06 | 2.05 |
