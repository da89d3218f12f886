# CI budget

CI must end within 60 minutes on a two-core machine, with at least 10 minutes in reserve. The table gives the wall time of every step of `make test` for what is built now, sky130_fd_sc_hd at tt with clkinv_8 and a21oi_1, their crosstalk tables and the two crosstalk faults. Each step was run once, from a fresh clone at commit 8cd2d2f with an empty cache, an empty HOME and CI set, pinned to two cores with `taskset -c 0,1`, one make target at a time. The signoff step ended in SIGNOFF PASS.

| step | make target | wall s |
|---|---|---|
| virtual environment and install | setup | 28 |
| unit tests (pytest -m "not built") | unit | 68 |
| characterisation of both cells from an empty cache, model fits included | characterise | 67 |
| Liberty writing with grid refinement and the held-out gate | liberty | 4 |
| crosstalk study of both victims from an empty cache, tables and their gate | xtalk | 441 |
| hand checks on the built library and tables (pytest -m built) | check | 13 |
| `signoff run signoff/sky130hd.toml`, with the playback bench and both fault rebuilds | signoff | 842 |
| pending list and its check | pending | 2 |
| total | test | 1466 |
| reserve against 60 minutes | | 2134 |

The characterisation and crosstalk steps split as follows, from the results of the same run. Timing runs include the 12 held-out runs of every arc and edge, and crosstalk runs include the uncoupled anchor runs, the 4 held-out runs of every track and the receiver's pin capacitance. The brute-force sweeps are never part of CI, and their counts are in the benchmark report and in reports/xtalk_sky130hd_tt.md.

| cell | step | runs | CPU s | wall s |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | characterise | 96 | 37 | 24 |
| sky130_fd_sc_hd__a21oi_1 | characterise | 440 | 65 | 41 |
| sky130_fd_sc_hd__clkinv_8 | xtalk | 412 | 326 | 175 |
| sky130_fd_sc_hd__a21oi_1 | xtalk | 1610 | 477 | 264 |

signoff ran both fault rebuilds at once on the two cores, each in its own copy of the project and its build. The build of glitch_polarity (the crosstalk study of a21oi_1 with the polarity inverted) took 524 s and the build of coupling_x1000 (the crosstalk study of clkinv_8 with every coupling capacitor rendered 1000 times larger) took 813 s, from the times of their logs, each slowed by the other. The faults check took 826 s of the signoff step.

Every fit runs on one BLAS thread. The slow and fast corners are not built.
