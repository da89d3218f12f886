# CI budget

CI must end within 60 minutes on a two-core machine, with at least 10 minutes in reserve. The table gives the wall time of every step of `make test` for what is built now, sky130_fd_sc_hd at tt with clkinv_8 and a21oi_1. Each step was run once, from a fresh clone at commit a521e76 with an empty cache and an empty HOME, pinned to two cores with `taskset -c 0,1`, one make target at a time. The signoff step of that run failed on its rebuilt check only, because the committed sample still held the previous library, and its time is the time of a whole run.

| step | make target | wall s |
|---|---|---|
| virtual environment and install | setup | 27 |
| unit tests (pytest -m "not built") | unit | 60 |
| characterisation of both cells from an empty cache, model fits included | characterise | 59 |
| Liberty writing with grid refinement and the held-out gate | liberty | 4 |
| hand checks on the built library (pytest -m built) | check | 7 |
| `signoff run signoff/sky130hd.toml` | signoff | 3 |
| pending list and its check | pending | 1 |
| total | test | 161 |
| reserve against 60 minutes | | 3439 |

The characterisation step splits as follows, from the results of the same run. Timing runs include the 12 held-out runs of every arc and edge. The brute-force sweep of the benchmark is never part of CI, and its counts are in the benchmark report.

| cell | timing runs | brute force, written grids | brute force, kit grid | CPU s | wall s | kernel optimisation wall s | training points at the optimisation and in the end | peak memory MB |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 96 | 308 | 98 | 36 | 25 | 0.1 | 40, 72 | 234 |
| sky130_fd_sc_hd__a21oi_1 | 440 | 1102 | 490 | 52 | 32 | 1.4 | 200, 320 | 247 |

Every fit runs on one BLAS thread. The second study run of the benchmark at commit 7a5833c, on eight jobs without pinning, gave tables, pin capacitances and held-out errors equal to those of this run.

No planted fault has a rebuild yet (each is listed in signoff/pending), so no rebuild time is in the table. The slow and fast corners are not built either.
