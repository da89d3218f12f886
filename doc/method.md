# Method

brisk-victim characterises one cell at one corner of one kit as a study. The study samples stage points (an arc of the cell, an input edge, an input transition and a load), simulates them in ngspice on the kit's transistor netlist, fits one Gaussian-process model of the output waveform for the cell, and writes NLDM tables from the model on the kit's own index grid. The first release covers sky130_fd_sc_hd at tt with sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__a21oi_1. Everything that is not built yet is listed in signoff/pending.

## Steps

| step | module | input | output |
|---|---|---|---|
| kit | kit | kits/KIT.toml | model lines of the corner's section, netlist, LEF, shipped Liberty, supplies |
| netlist | netlist | kit netlist | flattened device list, connectivity view, build/KIT/cells/CELL.sp |
| switch level | switch | connectivity view | truth table, Liberty function, arcs with side states, driver features |
| sampling | sampling | domain of the kit grid, seeds | start, candidate and held-out points |
| decks and runs | decks, runner, cache | stage points | 11-point output waveforms, pin charges |
| model | features, model | feature vectors, waveforms | one StageModel per kit, corner, cell and target kind |
| study | study | all of the above | tables, held-out errors, run counts (build/results/KIT/CORNER/CELL.json) |
| writing | liberty, cli | results, shipped header, pending list | build/lib/KIT/CORNER/KIT_CORNER.lib |

## Waveforms

A waveform is the 11 times at which the output has completed 5, 10, 20, 30, 40, 50, 60, 70, 80, 90 and 95 % of its swing, each taken at its last crossing in the direction of the edge (`.measure ... rise=last` or `fall=last`). Times are measured from the input's 5 % point for ramps and shaped inputs alike, so two inputs of the same shape give the same target. A Liberty transition s between the slew thresholds (sky130: 20 and 80 %) is applied as a ramp of full swing s / 0.6 through the 11 points, extended to the rails by its end slopes. Delay (output 50 % less input 50 %) and transition (between the slew thresholds, divided by `slew_derate_from_library`) are formed only when a table is written.

A point is settled when the output at the end of the transient is within 2 % of its final rail. Its stop time is the input's full swing plus six times the driver's resistance estimate multiplied by the load plus 2 fF. The resistance estimate is the kit's square resistance (devices.square_resistance, a deliberately high guess) divided by the W/L of the conducting path. A point that has not settled is run again with the stop time doubled, three times at most, and is then recorded as failed with its log lines. A failed point never receives a value.

## Stage features

| group | features |
|---|---|
| driver devices | W/L of the final conducting path (parallel devices add, series devices combine harmonically), W/L and stack position of the path that held the output before the event, width of diffusion still attached to the output after the event, fin count, L and stack position of the switching device, stack depth, gate area on the related pin, inverting stages from pin to output |
| fanout | receiver pins on the net (zero for a lone capacitor) |
| logic | output before and after the event |
| net | logarithm of total capacitance, near-end share, far-end time constant through asinh (a lone capacitor gives 1 and 0) |
| input | logarithm of the transition, logarithm of the transition over the driver's time constant (load plus 2 fF, divided by the W/L of the final conducting path), and the deviation of the nine inner levels from a ramp |

The holding path and the attached diffusion separate side states that share one final path. In a21oi_1, A1 and A2 falling both raise Y through pB1 and one parallel pfet, but with A2 falling the pull-down node a_199_47 stays joined to Y through nA1. Without these three features a pooled a21oi_1 model put its worst unseen point at 3.3 times its bound (B1 to Y with A1=1, A2=0, input falling) and treated the difference between side states as noise. With them the worst unseen point of that cell is at 0.46 of its bound. Both runs used this release's study (CellStudy) at a start of 24 and a run limit of 40 points per arc and edge, and differed only in those three features.

The output transition bends where the input transition passes the driver's own time constant. On a rising a21oi_1 output at the lightest load it stays near 33 ps up to 0.053 ns of input transition and reaches 38.8 ps at 0.1225 ns. That bend runs diagonally in log transition and log load, and the anisotropic kernel, whose length scales follow the axes, smoothed it into a bump of +2.2 ps (written 41.04 ps at 0.1225 ns and 0.5 fF, bound 2 ps). The ratio of the input transition to the time constant straightens the bend. Both runs below fitted a21oi_1 with the study's limits (start 24, run limit 36), simulated every point of the kit's 7 by 7 grid for each of its ten arcs and edges (490 runs) with the project's stage runner, and compared the model with each run. They differed only in that feature.

| model | worst error / bound | median | points beyond the bound | points beyond half the bound |
|---|---|---|---|---|
| without the time-constant feature | 1.61 (B1 to Y, A1=0 A2=1, input fall, 0.1225 ns, 0.5 fF) | 0.071 | 2 of 490 | 9 |
| with it | 0.88 (same arc and point) | 0.022 | 0 of 490 | 1 |

## Model

The target is the first time through asinh(t / 40 ps) and the ten gaps between levels in logarithms, so every prediction is an ordered waveform. Each of the 11 target columns has its own Gaussian process (scikit-learn GaussianProcessRegressor, anisotropic Matern with nu 2.5 plus a white-noise term, standardised inputs, constant inputs dropped). The hyperparameters are optimised once, on the start points (at most 500, drawn with a fixed seed), and held through the sampling rounds and the final fit, which are one Cholesky solve each. The optimised model is stored in build/models under the hash of the data it was optimised on and loaded again while that hash is unchanged. Every optimisation, fit and prediction runs with one BLAS thread (threadpoolctl), so the same data gives the same tables on one machine whatever its core count. A multithreaded BLAS moved written values in the seventh digit between builds. A model refuses a query that differs in a feature that was constant in its training data, because it never saw that feature change.

## Sampling

Each arc and input edge starts from the four corners of the domain and 24 points of a scrambled Sobol set (scipy.stats.qmc, seed 11). The corners are added because the model extrapolates poorly beyond its points and every table reaches them. Each round predicts a candidate set (256 Sobol points with seed 23, the kit grid and its cell centres) and adds, per arc and edge, the two candidates with the largest predicted deviation of delay relative to max(5 %, 2 ps) and the two largest for transition, as long as that ratio exceeds 0.2. The deviations of the levels are added as fully correlated. Sampling stops when no candidate exceeds 0.2, when an arc and edge reaches 36 training points, or after 12 rounds. In the builds so far every arc reached its run limit; the stop rule that would end an arc earlier is listed in signoff/pending.

Held-out locations are drawn once per timing group and input edge: six from another Sobol sequence (seed 37), three on the lightest-load row and three on the fastest-transition column (a one-dimensional Sobol sequence, seed 41), because the tables are read most there. Every side state of the group is simulated at each location, with the start points. They are never trained on, and the study refuses to fit when one of them is in its training set. The run limit is 36 per arc and edge, so with the 12 held-out runs a study stays below the 49 runs of the kit's 7 by 7 grid.

## Gate

`brisk-victim liberty` judges every timing group at its held-out locations before it writes anything.

| judged | against | bound |
|---|---|---|
| each side state's model, delay and transition | that state's own run | 5 % or 2 ps, whichever is larger |
| each written table, read bilinearly on its written grid | the largest run value of that table's figure over the side states, as the table was built | the same |

The build fails when either misses, when a held-out run failed, when a state has no run at a location, or when a group and edge has fewer locations than the limit (12), unless signoff/pending leaves the group out (`omit:KIT/CORNER/CELL/PIN/OUTPUT/SENSE` with its measured error) or the whole cell (`KIT:liberty:CELL/CORNER/present`). It also fails when such a row stands on a group that passes. The writer leaves out exactly the parts named there.

## Writing

A timing group is one (related pin, output, sense). Each of its tables holds, at every point, the largest value of that table's own figure over the side states that sensitise the group. Taking the transition of the slowest-delay state instead jumps where that state changes, and the grid refinement then cannot converge (a21oi_1 B1 to Y fall_transition hit the point limit of 25 per axis). The per-state values are kept in build/results.

Every table starts from the kit's index grid for that cell and table kind. Bilinear interpolation is compared with the model at the midpoint of every interval on the grid lines and at every cell centre. Where an interval midpoint misses by more than half of max(5 %, 2 ps), that interval is split. Where a cell centre misses, the cell is split on the axis whose own midpoints miss more there (both at a tie). This repeats until nothing misses or an axis holds 25 points, and a table that does not converge stops the build. Half of the bound at a cell centre goes to interpolation, so the model's stop fraction is the other half. Pin capacitance is the charge into the pin over a rising and a falling ramp divided by the swing, with the side inputs of the pin's first arc. The output pin carries max_capacitance and max_transition equal to the largest characterised load and transition. Header fields (units, thresholds, operating conditions, voltage_map) come from the shipped Liberty and area from the kit's LEF.

## Crosstalk (not built yet)

The crosstalk study is not built. Two rules from the second review bind it when it is. Delta delay and glitch are defined at the receiver pin of the victim net, every crosstalk row and the schema name that node, and the characterisation deck and the playback bench both measure there. Where an opposing aggressor stops pushing the victim back across 50 %, the victim's last 50 % crossing jumps with skew, so no grid of linearly read points can hold the bound across it. The skew at which the extra crossing vanishes is fitted as a quantity of its own, delta delay is fitted separately on each side of it, and the table carries that skew as a break with a value for each side.

## Kit and tool hazards

| hazard | what showed it | what the project does |
|---|---|---|
| sky130 cell netlists write `w=1e+06u`, which is 1 um only because the models set `.option scale=1.0u` | `grep -rn "option.*scale" $PDK_ROOT/sky130A/libs.tech/combined` | kits/sky130hd.toml sets devices.scale; tests/test_netlist.py::test_sky130_widths_in_metres |
| the ASAP7 .sp as shipped stops ngspice with "model type mismatch" | tests/test_netlist.py::test_prepared_asap7_runs_in_ngspice without the rename | prepare renames devices to start with N and drops W |
| ASAP7 pin networks name `vss` where the cell port is `VSS` | tests/test_netlist.py::test_asap7_connectivity | nodes are matched without regard to case |
| ngspice -b runs the netlist's own .tran again after a .control block | a batch deck without `quit`, whose points ran twice | batch decks end with `quit` |
| a `find ... at=` exactly at the stop time fails with "out of interval" | tests/cases/measure_stop.sp | the settle value is read one step early |
| ngspice buffers its output, so a killed process loses points it had finished | tests/test_runner.py::test_a_crash_in_a_batch_reruns_its_points_alone | unfinished points run again one by one |
| with 50 steps a swing the input's breakpoints, at multiples of a twentieth of its swing, fell on half steps, and ngspice stopped a21oi_1 B1 to Y (A1=0 A2=1) at 0.2823 ns with "timestep too small" at the input's 10 % point | a sweep of the 588 kit grid points of clkinv_8 and a21oi_1 through the stage runner with no cache: 2 failed at 50 steps a swing, none at 47, 53 or 61; tests/test_runner.py::test_breakpoints_off_the_half_steps_settle | 53 steps a swing |
| `reset` re-reads the whole deck, sky130's 2 MB models included, about 0.25 s a point | 20 clkinv_8 points: one batch 5.1 to 5.5 s, 20 processes 10.0 to 12.4 s | kept; points are batched per deck structure |
