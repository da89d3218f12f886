# brisk-victim

brisk-victim characterises standard cells with ngspice from few runs. Each stage (a driver cell switching on one arc, the net it drives) is described by a feature vector of its conducting devices, its logic values, its net and its input waveform, and a Gaussian-process model per kit, corner, cell and target kind predicts the stage's output waveform as 11 level-crossing times. The model is sampled adaptively against each figure's own bound (5 % or 2 ps for delay and transition), and the predictions are written as NLDM Liberty that OpenSTA and Yosys read, with a short report of run counts and errors at held-out points. Every number in a written table comes from the project's own ngspice runs on the kit's transistor netlist.

The method is described in [doc/method.md](doc/method.md); the CI time table is [doc/budget.md](doc/budget.md) and the review findings with their tests are in [doc/design_review.rst](doc/design_review.rst).

## Set-up and use

Both commands do all set-up on a fresh machine of the project's kind (a virtual environment in `.venv` with the project and its test extra).

| command | what it does |
|---|---|
| `make build` | characterises every cell of kits/sky130hd.toml at tt and writes build/lib/sky130hd/tt/sky130hd_tt.lib |
| `make test` | unit tests, `make build`, the checks on the built library, `signoff run signoff/sky130hd.toml` and the pending list |

`KIT`, `CORNER` and `JOBS` select the kit, the corner and the number of parallel ngspice runs (default: all cores). Single steps run as `.venv/bin/brisk-victim characterise|liberty|report|pending|release`.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation (one thread per run) |
| OpenSTA (`sta`) | reading each written library (sta/read_liberty.tcl) |
| Yosys | reading each written library |
| `signoff` | the project's sign-off of the written libraries (signoff/sky130hd.toml) |

The project needs `signoff` and runs it whole in CI. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`, `SIGNOFF PARTIAL`, `SIGNOFF FAIL` and `SIGNOFF ERROR` are not, and `make signoff` fails on each of them.

## Outputs

| path | content |
|---|---|
| build/lib/KIT/CORNER/KIT_CORNER.lib | NLDM Liberty: cell_rise, cell_fall, rise_transition, fall_transition per timing group, pin capacitances, max_capacitance and max_transition |
| build/results/KIT/CORNER/CELL.json | one cell's study: tables, pin capacitances, held-out points with their errors, run counts |
| liberty/ | the committed sample of each written library, compared with the rebuilt one by signoff |
| reports/ | short reports with run counts against brute force, MAE and MARE at held-out points and the written tables' errors there |

## Results

From a clean clone at commit 0d275b7 on two cores with an empty cache (doc/budget.md, reports/sky130hd_tt.md). Brute force counts one run per point of the written grids, side state and input edge; timing runs include the held-out runs.

| figure | sky130_fd_sc_hd__clkinv_8 | sky130_fd_sc_hd__a21oi_1 |
|---|---|---|
| timing runs against brute force on the written grids | 96 of 308 | 480 of 1092 |
| the same against brute force on the kit's 7 by 7 grid | 96 of 98 | 480 of 490 |
| worst model error at a held-out point, share of its bound | 0.40 | 0.45 |
| worst written table at a held-out point, share of its bound | 0.49 | 0.56 |
| signoff arcs items passed | 9 of 9 | 27 of 27 |

`signoff run signoff/sky130hd.toml` in that run gave a kit median error of 9.46 % against the shipped tables (bound 25 %) and passed every check but rebuilt, which compared the build with the previous committed sample. The sample in liberty/ is that build's library.

## Open items

signoff/pending lists every part of the release plan that is not built yet. `brisk-victim pending` prints it and fails when a row would excuse an accuracy gate (the kit median, unseen points or timed paths). `brisk-victim release` refuses to run while the list holds any row.
