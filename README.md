# brisk-victim

brisk-victim characterises standard cells and coupled wires with ngspice from few runs. Each stage (a driver cell switching on one arc, the net it drives and, for crosstalk, an aggressor coupled to that net) is described by a feature vector of its conducting devices, its logic values, its net and its input waveform, and a Gaussian-process model per kit, corner, cell and target kind predicts the stage's output waveform as 11 level-crossing times, its crosstalk delta delay, and the peak and width of a glitch on a quiet victim. The models are sampled adaptively against each figure's own bound (5 % or 2 ps for delay, transition and delta delay, 30 mV for glitch peak), and the predictions are written as NLDM Liberty that OpenSTA and Yosys read, as crosstalk tables in CSV with a JSON schema, and as short reports of run counts and errors at held-out points. Every number in a written table comes from the project's own ngspice runs on the kit's transistor netlist.

The method is described in [doc/method.md](doc/method.md) and the crosstalk table format in [doc/xtalk-schema.md](doc/xtalk-schema.md); the CI time table is [doc/budget.md](doc/budget.md) and the review findings with their tests are in [doc/design_review.rst](doc/design_review.rst).

## Set-up and use

Both commands do all set-up on a fresh machine of the project's kind (a virtual environment in `.venv` with the project and its test extra).

| command | what it does |
|---|---|
| `make build` | the main job: characterises every cell of kits/sky130hd.toml at tt (clkinv_8, a21oi_1, mux2_2, fa_1, nand2_1 and buf_1), writes build/lib/sky130hd/tt/sky130hd_tt.lib, and characterises every crosstalk victim of the kit (clkinv_8, a21oi_1, mux2_2 and fa_1) over the domain of its description (coupling from 0.1 fF to 1.5 times each net's ground capacitance, glitch aggressors from 0.01 to 0.2823 ns) and writes their tables to build/xtalk/sky130hd/tt/ |
| `make test` | CI's command: unit tests, the library and the crosstalk tables of the kit's fixed CI sample of victims (`sample` in kits/sky130hd.toml, now clkinv_8), the checks on them (the mapping of designs/adder4_mux.v among them), `signoff run signoff/sky130hd-sample.toml` (the playback bench of the sample and the planted faults) and the pending list |

`make test-whole` does what `make test` does for every victim, with `signoff run signoff/sky130hd.toml`, outside CI, because the whole crosstalk study does not fit CI's two-core budget (doc/budget.md). Its checks include those marked `whole`, which read the tables of victims outside the sample.

`KIT`, `CORNER` and `JOBS` select the kit, the corner and the number of parallel ngspice runs (default: all cores). Single steps run as `.venv/bin/brisk-victim characterise|liberty|map|xtalk|report|xtalk-report|pending|release`. `brisk-victim report --signoff build/signoff/sky130hd-sample` also writes the kit median that signoff measured on the same build, with a median per cell. `brisk-victim map` (`make map`) maps designs/adder4_mux.v with Yosys onto the written library through Yosys's default ABC script and times it with OpenSTA, and fails on an unmapped cell or on any warning or error but the two notes of ABC that the Method document lists with their reasons. `brisk-victim playback-points` chooses the committed playback points (benches/xtalk_points_sky130hd.csv) from a build, with `--cell CELL` those of one victim while the others' committed points stand, and the study refuses to train on any of them. `brisk-victim xtalk` exits 3 when it has written every table but a table misses its gate without a pending row, or a row leaves out a table that passes, and 1 on an error that stopped it.

The cost of a study is measured outside CI by `.venv/bin/brisk-victim benchmark --kit sky130hd --corner tt --jobs 8 --repeats 2 --per-process`. It runs a brute-force sweep of the same cells (`brisk-victim sweep`, the kit grid refined from its own runs) and `characterise`, alternating, each from an empty cache, and writes runs, CPU seconds and their ratios to reports/benchmark_sky130hd_tt.md. The crosstalk tables have their own sweep, `brisk-victim xtalk-sweep`, whose runs and CPU seconds `brisk-victim xtalk-report` sets beside the study's in reports/xtalk_sky130hd_tt.md.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation (one thread per run) |
| OpenSTA (`sta`) | reading each written library (sta/read_liberty.tcl) and timing the mapped design (sta/time_mapped.tcl) |
| Yosys | reading each written library and mapping designs/adder4_mux.v onto it (synth/map.tcl) |
| `signoff` | the project's sign-off of the written libraries (signoff/sky130hd-sample.toml in CI, signoff/sky130hd.toml for every victim) |

The project needs `signoff` and runs it whole in CI. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`, `SIGNOFF PARTIAL`, `SIGNOFF FAIL` and `SIGNOFF ERROR` are not, and `make signoff` fails on each of them.

## Outputs

| path | content |
|---|---|
| build/lib/KIT/CORNER/KIT_CORNER.lib | NLDM Liberty: cell_rise, cell_fall, rise_transition, fall_transition per timing group, pin capacitances, max_capacitance and max_transition |
| build/results/KIT/CORNER/CELL.json | one cell's study: tables, pin capacitances, held-out points with their errors, run counts |
| build/xtalk/KIT/CORNER/CELL.csv, xtalk-schema.json | delta delay, glitch peak and glitch width tables of one victim, one row per grid point, a delta-delay table with a cliff as one grid per side of it, each with its skew from the cliff and the cliff's bracket on every row, in the format of doc/xtalk-schema.md |
| build/xtalk/KIT/CORNER/CELL.left-out.csv | the tables of one victim that signoff/pending leaves out, in the same format, read only by the playback bench |
| build/mapping/KIT/CORNER/ | the mapped netlist of designs/adder4_mux.v, the Yosys and OpenSTA logs and a summary of the mapping check |
| build/xtalk/KIT/CORNER/CELL.json | one victim's crosstalk study: run counts, stop reasons, skew windows, cliffs, noses and functional-glitch regions, held-out errors of the models and the written tables, and the verdict of every table by its key |
| liberty/ | the committed sample of each written library, compared with the rebuilt one by signoff |
| reports/ | short reports with run counts, stop reasons, MAE and MARE at held-out points and the written tables' errors there, and the benchmark against the brute-force sweep |

## Results

Timing comes from the clean-clone CI run of commit 05e9260 on two cores with an empty cache (reports/sky130hd_tt.md) and from the benchmark at that code on four jobs pinned to four of the machine's eight cores, with one repeat, while other ngspice jobs ran on the other cores (reports/benchmark_sky130hd_tt.md). Timing runs include the held-out runs. The sweep simulates the kit's grid for every side state and input edge and refines it from its own runs by the writer's rule, counting every run.

| cell | tracks | timing runs of the study against the sweep | CPU seconds of the study against the sweep | tracks stopped by the stop rule | worst held-out error of the models, share of the bound | worst written table at a held-out point | signoff arcs items passed |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 2 | 96 of 1176 | 76.9 of 552.0 | 0 of 2 | 0.42 | 0.39 | 9 of 9 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 452 of 4006 | 119.7 of 619.7 | 6 of 10 | 0.49 | 0.42 | 27 of 27 |
| sky130_fd_sc_hd__mux2_2 | 12 | 562 of 2627 | 254.2 of 997.1 | 10 of 12 | 0.34 | 0.40 | 35 of 35 |
| sky130_fd_sc_hd__fa_1 | 36 | 1587 of 7647 | 1179.8 of 4143.1 | 30 of 36 | 0.77 | 0.83 | 75 of 75 |
| sky130_fd_sc_hd__nand2_1 | 4 | 192 of 1940 | 48.0 of 288.3 | 2 of 4 | 0.51 | 0.45 | 18 of 18 |
| sky130_fd_sc_hd__buf_1 | 2 | 88 of 416 | 31.5 of 72.0 | 1 of 2 | 0.30 | 0.41 | 9 of 9 |

Over the six cells the study took 0.17 of the sweep's runs and 0.26 of its CPU seconds. `signoff run signoff/sky130hd-sample.toml` in that CI run passed 173 of 173 arcs items and put the kit median at 12.78 % over 5353 entries (bound 25 %), fa_1 furthest at 17.9 %. Yosys mapped designs/adder4_mux.v onto 24 nand2_1, 16 clkinv_8 and 13 a21oi_1 with the written library alone, and OpenSTA timed it with no warning (Method, Mapping).

Crosstalk covers the domain of the kit description: coupling from 0.1 fF to 1.5 times each net's ground capacitance (6 fF on the short net, 21 fF on the long one) and glitch aggressors from 0.01 to 0.2823 ns, with skew taken from the quiet victim's 50 % point at the measured node. Where an opposite aggressor's dip makes the delta delay fall from its peak to nearly nothing within a few picoseconds of skew, the study finds that cliff on every coupling row and writes the table as one grid per side of it (Method, The cliff). Every written table is judged at held-out points and at grid nodes of its own, a delta-delay table also at every row's largest delta delay, between its rows, at the skew midpoints and grid nodes beside each row's largest and along the line joining the largest of neighbouring rows, where a reading more than half its bound out trains the model, and a table whose sampling ended at its limit with its stop rule beyond the bound is not written, because its model is not known to hold between its runs (Method, Node judge). Study figures come from `brisk-victim xtalk` of every victim with the code of commit bea6631 (scratch build d4), built from the cache of a build of commit ed9a8c5 from an empty build folder (scratch build d0) and of the builds between them. Their sampling is d0's run for run, and the node judge's runs were taken from the cache where an earlier build had made them, so the run counts are d0's runs before the judge plus the runs that d4's judge judged or trained on, and the CPU seconds are those of the builds from an empty build folder: scratch build d1 of commit a095ccc for clkinv_8, a21oi_1 and mux2_2, whose judge took the same points as d4's to within 6 runs, and d0 for fa_1, whose judge took 5416 runs against d4's 10,259. The clkinv_8 sweep comes from `brisk-victim xtalk-sweep` on two jobs at commit 9b55a6e. The files of written and left-out tables were split again from d4's tables by the pending rows of commit e467091, as the writer's filter splits them, and playback figures come from `signoff run signoff/sky130hd.toml --only spec` on them with the committed points, which `brisk-victim playback-points` chose from the tables of scratch build r2 of commit c02c52f, and the review points (Method, section Crosstalk).

| figure | sky130_fd_sc_hd__clkinv_8 | sky130_fd_sc_hd__a21oi_1 | sky130_fd_sc_hd__mux2_2 | sky130_fd_sc_hd__fa_1 |
|---|---|---|---|---|
| crosstalk runs of the study against its sweep, of them cliff search and scans, of them node runs | 1208 of 1985, 156, 477 | 8196, sweep not run, 2490, 1865 | 7382, sweep not run, 1268, 2431 | 28,573, sweep not run, 5475, 10,259 |
| CPU seconds of a study from an empty build folder (the sweep's in another session) | 555 (sweep 2177) | 2478 | 3028 | 25,391 (d0) |
| tables written of those built (delta delay, glitch peak, glitch width) | 8 of 8, 4 of 4, 4 of 4 | 12 of 40, 16 of 16, 16 of 16 | 29 of 48, 16 of 16, 16 of 16 | 64 of 144, 32 of 32, 32 of 32 |
| delta-delay tracks with a cliff, of them written | 0 | 11, 0 | 6, 0 | 18, 0 |
| tracks stopped by the stop rule (delta delay, glitch) | 8 of 8, 1 of 4 | 6 of 40, 16 of 16 | 26 of 48, 16 of 16 | 22 of 144, 32 of 32 |
| delta-delay tracks that ended at their limit with the stop rule beyond the bound | 0 | 28 | 19 | 78 |
| worst error of the written tables at held-out points and judged grid nodes, share of its bound (delta delay, glitch peak, glitch width) | 0.48, 0.34, 0.48 | 0.71, 0.57, 0.79 | 0.88, 0.41, 0.87 | 0.9996, 0.23, 0.71 |
| worst playback error at the committed points of the written tables (delta delay over max(5 %, 2 ps), glitch peak), side misses | 0.38, 10.1 mV, 0 (36 points) | 0.56, 10.7 mV, 0 (89 points) | 0.89, 12.1 mV, 0 (143 points) | 0.88, 8.0 mV, 0 (330 points) |

The delta-delay tables that are not written stand in signoff/pending by their keys, each with its own measured error. On a21oi_1 they are the 11 tables with a cliff, which miss by 1.06 to 94.21 times the bound, 17 tables whose stop rule ended 1.02 to 57.18 times the bound (two of them also miss at a judged node, 1.42 and 1.77 times, and seven at their committed points, 1.21 to 4.31 times). On mux2_2 they are its 6 tables with a cliff (5 miss by 1.29 to 32.58 times, the sixth at its committed points by 1.09 times) and 13 tables whose stop rule ended 1.07 to 2.30 times the bound (S to X, A0=1 A1=0, input rising, same, long net, also misses at a judged node by 1.19 times, and S to X, A0=0 A1=1, input rising, same, long net, at its committed points by 1.16 times). On fa_1 they are its 18 tables with a cliff (2.44 to 32.82 times), 60 tables whose stop rule ended 1.01 to 7.10 times the bound (10 of them also miss at a judged node, 1.27 to 3.07 times, and 8 at their committed points), and 2 tables whose stop rule ended within the bound that miss at a judged node of their last round, B to SUM (A=1 CIN=1, input rising, opposite, short net) at 1.09 times and CIN to SUM (A=0 B=1, input rising, same, long net) at 1.04 times. Both were written within their bound in d0, whose judge trained on misses alone. Played back from the file of left-out tables, each of the 16 tables left out for a miss at playback still reads 1.01 to 4.31 times its bound.

The `signoff run signoff/sky130hd.toml` of build d4, with the six-cell library characterised in the same folder from its cache and its tables split by the pending rows of commit e467091, ended in SIGNOFF PASS with 173 of 173 arcs items, the kit median at 12.78 % (bound 25 %), 12 of 12 spec rows and 5 of 5 faults (design review, N1), the coupling scaled by 1000 caught by spec delta_delay_clkinv_8 at 3.31e9 times the bound and coupling_x2 at 5.17 times. CI builds the crosstalk of clkinv_8 alone and signs it off under signoff/sky130hd-sample.toml with four faults, each caught by a value (glitch_polarity at 574.09 mV against 30 mV, coupling_x2 at 5.20 times the delta-delay bound in the clean-clone CI run of commit e59e451 and at 5.17 times in the sign-off of d4, the clkinv_8 pull-down length at cell_fall 238.1 ps against 193.3 ps and the mux2 edge swap at fall_transition 547.8 ps against 247 ps, doc/budget.md).

## Open items

signoff/pending lists every part of the release plan that is not built yet. `brisk-victim pending --signoff FOLDER` prints it and fails when a row would excuse an accuracy gate (the kit median, unseen points or timed paths) or stands on a crosstalk table that is within its bound on the build in build/ and its sign-off in FOLDER (Method, section Playback and faults). `make test-whole` checks every crosstalk row against build/signoff/sky130hd. `make test` adds `--sample` and checks against build/signoff/sky130hd-sample, and the rows of victims outside the kit's sample are printed as not checked by this sample. `brisk-victim release` refuses to run while the list holds any row.
