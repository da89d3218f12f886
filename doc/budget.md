# CI budget

CI must end within 60 minutes on a two-core machine, with at least 10 minutes in reserve. The table gives the wall time of every step of `make test` for what is built now, sky130_fd_sc_hd at tt with clkinv_8 and a21oi_1. Each step was run once, from a fresh clone at commit 2f4058e with an empty cache and an empty HOME, pinned to two cores with `taskset -c 0,1`, one make target at a time.

| step | make target | wall s |
|---|---|---|
| virtual environment and install | setup | 22 |
| unit tests (pytest -m "not built") | unit | 47 |
| characterisation of both cells from an empty cache, model fits included | characterise | 118 |
| Liberty writing with grid refinement | liberty | 5 |
| hand checks on the built library (pytest -m built) | check | 8 |
| `signoff run signoff/sky130hd.toml` | signoff | 4 |
| pending list and its check | pending | 2 |
| total | test | 206 |
| reserve against 60 minutes | | 3394 |

The characterisation step splits as follows (same clone and cores; the model fit was measured again from the cached simulations with build/models removed).

| cell | timing runs | brute force | CPU s from an empty cache | wall s | kernel optimisation wall s | training points at the optimisation and in the end | peak memory MB |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 92 | 98 | 37 | 23 | 1.6 | 56, 80 | 235 |
| sky130_fd_sc_hd__a21oi_1 | 460 | 490 | 167 | 93 | 51.7 | 280, 400 | 260 |

No planted fault has a rebuild yet (each is listed in signoff/pending), so no rebuild time is in the table. The slow and fast corners are not built either.
