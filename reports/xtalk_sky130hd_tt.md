# sky130hd tt crosstalk

Made by `brisk-victim xtalk --kit sky130hd --corner tt` at commit f32de6b and `brisk-victim xtalk-report --kit sky130hd --corner tt` at commit 1d8b0d2, from an empty cache unless the run counts say otherwise. The sweep columns come from `brisk-victim xtalk-sweep` (commit 1d8b0d2, f32de6b) where its results are in the build folder.

## Run counts

The study's runs include its uncoupled anchor runs, its held-out runs and the receiver's pin capacitance. The written tables' points count one run per point of every delta-delay and glitch-peak grid. The sweep simulates the same tables point by point from the study's start grid and refines them from its own runs by the writer's rule, counting every run.

| cell | study runs | written table points | sweep runs | study CPU s | sweep CPU s | rounds |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 412 | 680 | 1867 | 326 | 1420 | 7 |
| sky130_fd_sc_hd__a21oi_1 | 1610 | 2924 | 9933 | 553 | 3686 | 6 |

## Stopping

A delta-delay track stops on its leave-one-out and last-round errors in delta delay, a glitch track on those in glitch peak, each below the stop fraction of its bound, or else at its run or round limit.

| cell | kind | tracks | stopped by the rule | run limit | round limit | runs with a second crossing |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta | 8 | 0 | 8 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | glitch | 4 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a21oi_1 | delta | 40 | 25 | 15 | 0 | 0 |
| sky130_fd_sc_hd__a21oi_1 | glitch | 16 | 16 | 0 | 0 | 0 |

## Errors at held-out points

Every track has its held-out points from a Sobol sequence with a seed of its own, never trained on. The model and the written table, read bilinearly, are judged against each run. The bound is max(5 %, 2 ps) for delta delay and glitch width and 30 mV for glitch peak.

| cell | figure | points | model MAE | table MAE | worst model / bound | worst table / bound | worst track |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | delta_delay | 32 | 0.132 ps | 0.125 ps | 0.43 | 0.33 | A->Y negative_unate [-] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__clkinv_8 | glitch_peak | 16 | 0.569 mV | 1.582 mV | 0.05 | 0.18 | glitch [A=0] net long |
| sky130_fd_sc_hd__clkinv_8 | glitch_width | 16 | 0.103 ps | 0.195 ps | 0.04 | 0.11 | glitch [A=0] net long |
| sky130_fd_sc_hd__a21oi_1 | delta_delay | 160 | 0.071 ps | 0.065 ps | 0.58 | 0.86 | B1->Y negative_unate [A1=0 A2=1] input fall same victim 1.225e-10 aggressor 1.225e-10 net long |
| sky130_fd_sc_hd__a21oi_1 | glitch_peak | 64 | 0.093 mV | 0.386 mV | 0.07 | 0.08 | glitch [A1=0 A2=1 B1=0] net short |
| sky130_fd_sc_hd__a21oi_1 | glitch_width | 64 | 0.129 ps | 0.385 ps | 0.07 | 0.19 | glitch [A1=1 A2=0 B1=0] net short |
