# Method

brisk-victim characterises one cell at one corner of one kit as a study. The study samples stage points (an arc of the cell, an input edge, an input transition and a load), simulates them in ngspice on the kit's transistor netlist, fits one Gaussian-process model of the output waveform for the cell, and writes NLDM tables from the model on the kit's own index grid. The first release covers sky130_fd_sc_hd at tt with the cells of kits/sky130hd.toml (clkinv_8, a21oi_1, mux2_2, fa_1, nand2_1 and buf_1). Everything that is not built yet is listed in signoff/pending.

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
| driver devices | W/L of the final conducting path (parallel devices add, series devices combine harmonically), W/L and stack position of the path that held the output before the event, width of diffusion still attached to the output after the event, fin count, L and stack position of the switching device, stack depth, gate area on the related pin, inverting stages from pin to output, and for the first stage (the one whose gate is the related pin) the W/L of its final and of its holding path and the diffusion attached to its output net |
| fanout | receiver pins on the net (zero for a lone capacitor) |
| logic | output before and after the event, and every input's level before the event with a flag on the input that switches |
| net | logarithm of total capacitance, near-end share, far-end time constant through asinh (a lone capacitor gives 1 and 0) |
| input | logarithm of the transition, logarithm of the transition over the driver's time constant (load plus 2 fF, divided by the W/L of the final conducting path) and over the first stage's (its attached diffusion divided by its final W/L), and the deviation of the nine inner levels from a ramp |

The holding path and the attached diffusion separate side states that share one final path. In a21oi_1, A1 and A2 falling both raise Y through pB1 and one parallel pfet, but with A2 falling the pull-down node a_199_47 stays joined to Y through nA1. Without these three features a pooled a21oi_1 model put its worst unseen point at 3.3 times its bound (B1 to Y with A1=1, A2=0, input falling) and treated the difference between side states as noise. With them the worst unseen point of that cell is at 0.46 of its bound. Both runs used this release's study (CellStudy) at a start of 24 and a run limit of 40 points per arc and edge, and differed only in those three features.

The output transition bends where the input transition passes the driver's own time constant. On a rising a21oi_1 output at the lightest load it stays near 33 ps up to 0.053 ns of input transition and reaches 38.8 ps at 0.1225 ns. That bend runs diagonally in log transition and log load, and the anisotropic kernel, whose length scales follow the axes, smoothed it into a bump of +2.2 ps (written 41.04 ps at 0.1225 ns and 0.5 fF, bound 2 ps). The ratio of the input transition to the time constant straightens the bend. Both runs below fitted a21oi_1 with the study's limits (start 24, run limit 36), simulated every point of the kit's 7 by 7 grid for each of its ten arcs and edges (490 runs) with the project's stage runner, and compared the model with each run. They differed only in that feature.

| model | worst error / bound | median | points beyond the bound | points beyond half the bound |
|---|---|---|---|---|
| without the time-constant feature | 1.61 (B1 to Y, A1=0 A2=1, input fall, 0.1225 ns, 0.5 fF) | 0.071 | 2 of 490 | 9 |
| with it | 0.88 (same arc and point) | 0.022 | 0 of 490 | 1 |

A cell of several stages needs the first stage as well, because its output stage is the same for every arc. In mux2_2 the output inverter drives X on every arc, so A0 to X and A1 to X with either side state gave one feature vector with the output-stage features alone. The side state changes only the diffusion that the first stage's output net a_79_21# carries (the unselected branch hangs a p stack on it when its input is low and an n stack when it is high). With the output-stage features alone every mux2_2 track reached the run limit with leave-one-out errors of 3.0 to 11.8 times the bound, and grid refinement of A0 to X cell_rise hit its point limit. With the first stage's three features, 10 of its 12 tracks stopped by the stop rule (scratch builds from one cache at the code of commit 3162348 with the six cells added, differing only in those features).

In fa_1 the first-stage features still left 10 sets of tracks with one vector (A to COUT with B=0 CIN=1 and with B=1 CIN=0, and B to COUT with A=0 CIN=1, are one of them), so all 36 tracks reached the run limit with leave-one-out errors of 1.1 to 7.8 times the bound and refinement of A to SUM cell_fall hit its point limit. The input levels and the switching flag give every track its own vector, and a model of a cell sees each side state as a place in its input space rather than as noise. With them 29 of the 36 fa_1 tracks stopped by the stop rule (scratch build b2, the same cache). For a cell of one stage the first-stage features equal the output stage's.

The transition of a cell of several stages also bends where the input transition passes the first stage's own time constant, which does not move with the output load. Both runs below characterised fa_1 from one cache and simulated every kit grid point of the lightest-load row for each of its 36 arcs and edges (252 runs). They differed only in the ratio of the input transition to that time constant. `signoff run` on the library without it failed sky130_fd_sc_hd__fa_1 CIN to SUM (A=0 B=0) fall_transition at 0.6507 ns and 0.5 fF, 45.03 ps against 42.8 ps (5.2 %, bound 2.14 ps), where its own held-out gate had passed.

| model (scratch builds b3 and b5) | worst error / bound on the row | points beyond half the bound | worst held-out error / bound |
|---|---|---|---|
| without the first-stage time constant | 1.13 (CIN to SUM, A=0 B=0, input fall, 0.6507 ns) | 7 of 252 | 0.98 |
| with it | 0.80 (same arc and point) | 4 of 252 | 0.83 |

## Model

The target is the first time through asinh(t / 40 ps) and the ten gaps between levels in logarithms, so every prediction is an ordered waveform. The first time has one Gaussian process and the ten gaps share another, whose kernel has one set of hyperparameters for all ten columns (scikit-learn GaussianProcessRegressor, anisotropic Matern with nu 2.5 plus a white-noise term, standardised inputs, constant inputs dropped). The hyperparameters are optimised once, on the start points (at most 500, drawn with a fixed seed), from the initial kernel without random restarts, and held through the sampling rounds and the final fit, which are one Cholesky solve each. The optimised model is stored in build/models under the hash of the data it was optimised on and loaded again while that hash is unchanged. Every optimisation, fit and prediction runs with one BLAS thread (threadpoolctl), so the same data gives the same tables on one machine whatever its core count. A multithreaded BLAS moved written values in the seventh digit between builds. A model refuses a query that differs in a feature that was constant in its training data, because it never saw that feature change.

The white-noise level is bounded at 1e-5 of the normalised target variance. ngspice repeats a run exactly, so the term only has to absorb the scatter of step control. With a ceiling of 1e-2 and a start of 8 Sobol points, the optimiser explained part of the clkinv_8 surface as noise, and the worst held-out error rose to 1.33 of its bound (runs s8 below).

The cost of the one optimisation on the start points of this release (16 Sobol points and 4 corners per arc and edge) was measured on the same data, in CPU seconds on one thread:

| kernels | restarts | clkinv_8, 40 points | a21oi_1, 200 points |
|---|---|---|---|
| one per column | 2 | 2.5 | 26.9 |
| one per column | 0 | 0.9 | 10.3 |
| first time, and the gaps shared | 2 | 0.5 | 5.8 |
| first time, and the gaps shared | 0 | 0.2 | 1.9 |

## Sampling

Each arc and input edge starts from the four corners of the domain and 16 points of a scrambled Sobol set (scipy.stats.qmc, seed 11). The corners are added because the model extrapolates poorly beyond its points and every table reaches them. Each round predicts a candidate set (256 Sobol points with seed 23, the kit grid and its cell centres) and adds, per arc and edge, the two candidates with the largest predicted deviation of delay relative to max(5 %, 2 ps) and the two largest for transition. The deviations of the levels are added as fully correlated.

The deviation chooses the points but does not stop sampling. Before each round, every arc and edge that is still sampling is judged by the stop rule, which takes two sets of errors, each over its bound of max(5 %, 2 ps):

| errors | how they are formed |
|---|---|
| leave-one-out | every training point of the arc and edge predicted from all other training points of the cell, in closed form with the held kernel and the normalisation of the full set (the residual of point i is (K^-1 y)_i / (K^-1)_ii) |
| last round | every point added in the last round, against the delay and transition predicted when it was chosen |

An arc and edge stops when every one of these errors is below the stop fraction of 0.5 in delay and in transition. A round without points to judge (the start, or a last round with a failed point) never stops it. Otherwise it stops at 36 training points, after 12 rounds, or when no candidate is left, and the results give the reason for each. Half of the bound goes to the model in this way and the other half to interpolation at a cell centre (see Writing), and the study refuses limits where the stop fraction and the refinement margin add up to more than the bound. The rule names its figures, delay and transition for a waveform, and refuses to judge when one of them is not given, so a later target kind (delta delay, glitch peak) stops on its own figures.

Held-out locations are drawn once per timing group and input edge: six from another Sobol sequence (seed 37), three on the lightest-load row and three on the fastest-transition column (a one-dimensional Sobol sequence, seed 41), because the tables are read most there. Every side state of the group is simulated at each location, with the start points. They are never trained on, and the study refuses to fit when one of them is in its training set. The run limit is 36 per arc and edge, so with the 12 held-out runs a study stays below the 49 runs of the kit's 7 by 7 grid.

### Choice of the start

The start size and the model settings were chosen from scratch runs of the whole study of both cells at tt (the script is not committed). Each run used the study code of this release with the stop rule, changed only the settings named in the table, judged the held-out points as the gate does, and then simulated every point of the kit's 7 by 7 grid for every arc and edge through the stage runner (98 runs for clkinv_8, 490 for a21oi_1) and compared the model with each run. Errors are over the bound. The model and table columns give the worst held-out error, and the kit grid column the worst and median error and the number of points beyond the bound.

| run | start Sobol points | noise ceiling | kernels | restarts | cell | training points | stopped by the rule | optimisation s | held-out model | held-out table | kit grid |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 24 | 1e-2 | one per column | 2 | clkinv_8 | 72 | 0 of 2 | 2.7 | 0.40 | 0.49 | 0.75, 0.061, 0 |
| | | | | | a21oi_1 | 348 | 7 of 10 | 70.7 | 0.45 | 0.56 | 0.88, 0.024, 0 |
| s8 | 8 | 1e-2 | one per column | 2 | clkinv_8 | 72 | 0 of 2 | 2.6 | 1.33 | 1.23 | 1.33, 0.466, 6 |
| | | | | | a21oi_1 | 308 | 6 of 10 | 5.3 | 1.25 | 0.49 | 2.07, 0.053, 1 |
| s8g0 | 8 | 1e-2 | gaps shared | 0 | clkinv_8 | 72 | 0 of 2 | 0.2 | 1.83 | 1.78 | 2.40, 0.422, 12 |
| | | | | | a21oi_1 | 324 | 6 of 10 | 0.6 | 0.87 | 0.50 | 1.50, 0.057, 1 |
| s8n5 | 8 | 1e-5 | one per column | 2 | clkinv_8 | 72 | 0 of 2 | 2.0 | 1.11 | 1.11 | 0.98, 0.135, 0 |
| g0s24 | 24 | 1e-2 | gaps shared | 0 | clkinv_8 | 72 | 0 of 2 | 0.2 | 0.53 | 0.68 | 0.72, 0.051, 0 |
| | | | | | a21oi_1 | 348 | 6 of 10 | 6.3 | 0.41 | 0.57 | 0.84, 0.027, 0 |
| n5s24 | 24 | 1e-5 | gaps shared | 0 | clkinv_8 | 72 | 0 of 2 | 0.2 | 0.52 | 0.69 | 0.71, 0.049, 0 |
| | | | | | a21oi_1 | 348 | 7 of 10 | 7.1 | 0.40 | 0.39 | 0.81, 0.028, 0 |
| n5s12 | 12 | 1e-5 | gaps shared | 0 | clkinv_8 | 72 | 0 of 2 | 0.2 | 0.75 | 0.74 | 0.86, 0.068, 0 |
| | | | | | a21oi_1 | 304 | 7 of 10 | 1.5 | 0.52 | 0.49 | 0.67, 0.032, 0 |
| n5s16 | 16 | 1e-5 | gaps shared | 0 | clkinv_8 | 72 | 0 of 2 | 0.2 | 0.43 | 0.40 | 0.85, 0.063, 0 |
| | | | | | a21oi_1 | 320 | 7 of 10 | 2.2 | 0.52 | 0.43 | 0.46, 0.033, 0 |

The release uses the settings of n5s16. Eight Sobol points were too few for a held kernel at either noise ceiling. Twelve and sixteen passed, and sixteen had the lower worst error on the kit grid. clkinv_8 reached its run limit in every run. In n5s16 its worst leave-one-out residuals stayed at 1.03 of the bound for the rising input (delay at the corner of the fastest input and the lightest load, where the delay sits at the 2 ps floor of its bound) and 1.09 for the falling input (transition at 0.59 ns and 1.18 pF).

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

## Mapping

`brisk-victim map` maps designs/adder4_mux.v (a 4-bit adder with a carry in and out whose result or first operand a 2-to-1 multiplexer selects) with Yosys onto the written library alone, through `synth` and Yosys's default ABC script (`abc -liberty`), and times the mapped netlist with OpenSTA against a virtual clock (synth/map.tcl, sta/time_mapped.tcl). Its logs, the netlist and a summary go to build/mapping/KIT/CORNER/. It fails when a tool is missing, exits non-zero or leaves no log, when a cell of the netlist is not in the library or a Yosys internal cell is left, when a report section is missing, and on every warning or error line of either log other than the two notes of ABC below. The built checks run it on every build.

| note of ABC | reason it is allowed |
|---|---|
| `ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").` | the design has no latch, and the default script's scorr step looks for equivalent latches |
| `ABC: Warning: Detected 1 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").` | the default script maps onto single-output cells, so the full adder is left out of the mapping |

On the library of the clean-clone CI run of commit 05e9260, ABC mapped the design onto 24 nand2_1, 16 clkinv_8 and 13 a21oi_1 (53 cells, 415.398 um2), and OpenSTA put the worst path from b[0] to result[3] at 1.105 ns. That timing is not within the 10 % path bound of transistor runs on every path (pessimistic from a rising b[0]), see signoff/pending. ABC chose none of mux2_2, fa_1 and buf_1 (design review, L5).

## Benchmark

The cost of a study is measured against a brute-force sweep of the same cells, by command and outside CI (the command refuses to run where `CI` is set).

| command | what it does |
|---|---|
| `brisk-victim sweep --kit KIT --corner CORNER [--cell CELL] --jobs N` | simulates every point of the kit's grid for every side state and input edge through the batched runner, then refines each table from its own simulated interval midpoints and cell centres by the writer's rule (largest value over the side states, half the bound), and writes the runs, points and grids to build/sweep/KIT/CORNER/CELL.json; a failed point stops it |
| `brisk-victim sweep ... --per-process` | the same sweep with every point in its own ngspice process and no cache |
| `brisk-victim benchmark --kit KIT --corner CORNER --jobs N --repeats R [--per-process]` | runs the sweep and `characterise` of each cell as child processes, alternating, each in an emptied build folder, and writes reports/benchmark_KIT_CORNER.md |

The sweep's grid is set by ngspice and not by the model under test, and every run it makes counts, midpoints included. The figures are runs and CPU seconds with child processes included, because the fit runs on one thread and the sweep on every core, so a ratio of wall times depends on the core count. The study must take at most a third of the sweep's runs and half of its CPU seconds, judged on the totals of the cells, and the command exits 1 when either is missed or when a run count differs between repeats. The study's count is its timing runs, training and held-out. Its CPU seconds also hold its pin-capacitance runs and the assembly of its tables, which the sweep does not have.

The report of sky130hd at tt (commit 7a5833c, 8 cores, 8 jobs, two repeats) gives these medians.

| cell | sweep runs | study runs | sweep CPU s | study CPU s | sweep wall s | study wall s |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 1176 | 96 | 391.6 | 59.0 | 84.3 | 15.0 |
| sky130_fd_sc_hd__a21oi_1 | 4006 | 440 | 495.6 | 75.6 | 120.4 | 25.6 |
| total | 5182 | 536 | 887.2 | 134.6 | 204.7 | 40.6 |

The ratios are 0.10 in runs, 0.15 in CPU seconds and 0.20 in wall time. The sweep run one process a point took 2100.7 CPU seconds for the same 5182 runs. The kit's 7 by 7 grids alone would take 588 runs. The sweep's refined grids reach 11 by 16 points on clkinv_8 and 13 by 14 on a21oi_1, and every interval midpoint and cell centre that refinement checks is a run of its own, which is where most of the 5182 runs go.

## Crosstalk

The crosstalk study characterises a victim cell on a pi net with a coupled aggressor, one study per kit, corner and victim (`brisk-victim xtalk`, class CrosstalkStudy). It writes build/xtalk/KIT/CORNER/CELL.csv in the format of the Crosstalk tables document and CELL.json with runs, stop reasons and held-out errors. Every value comes from the study's own runs of two decks.

| deck | circuit | measures |
|---|---|---|
| decks/coupled.sp | two identical victims driven by the same ramp in one transient, each on its own copy of the net with its receivers; one net's coupling capacitors go to the aggressor ramp, the other's to a source held at the aggressor's initial level | last 50 % crossing of both receiver pins in the output's direction, first 50 % crossing of the coupled one, the quiet one's 5 and 95 % points, and both pins at the stop time |
| decks/glitch.sp | one victim with every input held, on its net, coupled to the aggressor ramp | the receiver pin before the aggressor starts and at the stop time; in the control block, its extreme and the two crossings of half the peak |

The receivers are copies of the victim cell on one of its inputs (the receiver pin), with the other inputs at ground and the outputs open, so the playback bench needs only the one netlist that signoff supplies. The coupled and the quiet victim share their inputs and supplies, and any output but the measured one is left open on a node of each copy's own. Delta delay and glitch are measured at the receiver pin on the far node, and every row names that pin and node. The coupling capacitance is split evenly over the net's nodes. Delta delay is the coupled victim's last 50 % crossing less the quiet victim's. A point settles when both receiver pins end within 2 % of the final rail, or for a glitch when the pin is back within 2 % of its quiet level, which must lie within 10 % of the rail that the switch-level evaluation gives. The coarse stop time is that of the stage deck with the net's resistance added to the driver's and the net's capacitance, the receivers' pin capacitance and the coupling capacitance added to the load, all taken from the values as rendered, and the step is set from it. Every coupled run but an anchor run stops earlier where the track's anchors give a shorter time: six time constants after the latest of the two ramps' ends and the quiet victim's 95 % point, where the time constant is the quiet victim's 5 to 95 % span at that coupling (read between the anchors) divided by ln 19, as for a first-order edge. The square resistance is a deliberately high guess, so on fa_1 the coarse stop lay 3 to 5 times beyond the quiet victim's 95 % point at the largest coupling. Probe runs on this machine (not committed) simulated points at the largest and a quarter of the largest coupling and 5 skews at both stops, 36 on fa_1's long net, 111 on its short net, 205 on a21oi_1 and 79 on clkinv_8, before they were stopped. Every run settled at the shorter stop with the same last 50 % crossing to the six digits ngspice prints. The summed stop times came to 0.50, 0.63, 0.42 and 0.95 of the coarse ones and the CPU seconds to 0.62, 0.83, 0.74 and 0.96, with other jobs on the machine. A test runs one a21oi_1 point at both stops.

The tables of kits/sky130hd.toml are these. The coupling range is a rule of the net, so every victim on a net has the same one.

| setting | value |
|---|---|
| victims and receiver pins | sky130_fd_sc_hd__clkinv_8 on A, sky130_fd_sc_hd__a21oi_1 on A1 |
| nets | short: 1.5 and 2.5 fF joined by 40 ohm; long: 3, 4, 4 and 3 fF joined by three 120 ohm resistors |
| coupling | 0.1 fF to 1.5 times the net's own ground capacitance: 6 fF on the short net, 21 fF on the long net |
| victim input transition | 0.1225 ns |
| aggressor transition | 0.1225 ns for delta delay; 0.01 to 0.2823 ns (the kit's first to fifth index value), the second axis of the glitch tables |
| aggressor direction | opposite and same |

A track is one table's worth of points. A delta-delay track is one arc with its side state, input edge, direction, transition pair and net, and a glitch track is one full input state and net. clkinv_8 has 8 delta-delay and 4 glitch tracks, and a21oi_1 has 40 and 16.

### Skew window

Before sampling, every arc, edge, victim transition and net has four anchor runs of the coupled deck, at couplings spaced evenly in logarithm over the net's range. The quiet copy of each gives the 5, 50 and 95 % points q05, q50 and q95 after the victim input's 50 % point. The quiet copy carries its coupling capacitors to a fixed level, so its timing moves with coupling (on a21oi_1 B1 to Y on the long net by about 1 ns between 0.1 and 21 fF) but not with the aggressor. The study, its runs and its tables take the skew from the quiet victim's 50 % point at the measured node, q50 at the run's coupling read linearly between the anchors, and a deck places the aggressor's 50 % point at q50 plus that skew after the victim input's. The ends of the overlap then lie at about the same skew at every coupling, where a skew from the victim input moved with q50 and a table in it had to follow the move row by row (design review, X13). With A the aggressor's full swing (transition over the difference of the slew thresholds), the skew window of a track runs from the earliest q05 - q50 - A/2 - (q95 - q05) to the latest q95 - q50 + A/2 + (q95 - q05)/2 over the anchors. The late end is then checked with a run at the largest coupling and extended by A/2 + (q95 - q05)/2 of the largest-coupling anchor, up to four times, until the delta delay there is below 2 ps. A window that stays open fails its table.

When training, the skew features take the quiet timing of each run's own quiet copy. When the model is read (candidates, held-out points, tables), they take it from the anchors, read linearly in coupling between them, because the quiet copy's delay grows about linearly with the capacitance it carries.

### The cliff

Where an opposite aggressor's dip meets the victim's edge near its 50 % point, the delta delay falls from its peak to nearly nothing over a few picoseconds of skew, at a cliff whose skew moves with the coupling. Where the dip is steeper than the victim's own edge the victim is pushed back across half the swing after it crossed, and the cliff is a jump (on a21oi_1 with the input falling at 21 fF on the long net, from about 940 ps to 0 within 4 ps of skew); elsewhere it is a smooth fall too steep for a grid at its point limit. Each coupled run is labelled by its side of the cliff from its own waveform: before the cliff the coupled victim's last 50 % crossing comes after the aggressor's 50 % point, because the victim waits for the dip, and after the cliff it comes first (`cliff.run_side`). Both forms of the cliff change this label, where a count of crossings changes only at a jump. The count of crossings (three or more where the victim was pushed back) is kept as a check: the report counts the runs after the cliff that crossed more than once.

Every delta-delay track with an opposite aggressor searches its cliff with counted runs before it samples (`CrosstalkStudy.cliff_search`). Tracks with a same-direction aggressor have no cliff, and their window is scanned at the largest coupling alone (17 runs), which trains their model where their delta delay is largest. Without that scan the model of a21oi_1 A1 to Y (A2=1 B1=0, input falling, same direction, long net) missed at a judged node by 1.90 times the bound, and two mux2_2 same-direction tables by 1.01 and 1.05 times, where the break search's scan had trained them before (scratch builds n1 and n2 of commit b35c2fb).

| step | runs per track |
|---|---|
| scan at the largest coupling | 17 skews over the window, then halvings of the label across the pair before and after the cliff (the one with the largest step where there are several) down to a 64th of the scan's step |
| each lower row of the start grid | 2 runs a scan's step either side of the cliff read on the line in log coupling through the two rows above, each end moved outward by doubling steps while it shows the wrong side (up to 4 times), then halvings to the same width |
| three-crossing region | on a row whose last run before the cliff crossed more than once, the region's early edge (the change of the crossing count) bracketed before the cliff and halved to the same width |
| nose | where the region ends between two rows, 4 halvings of the coupling between the lowest row with the region and the row below it, each a row search |
| rows between rows | one row search at the geometric middle of every two neighbouring rows; where its cliff lies further from the line between them than the width of its own bracket, it becomes a row and both halves are searched again, up to 3 rounds |

A row's halving stops early where the step in delta delay across its interval is already within the bound, so a mild cliff at low coupling costs few runs and keeps a wide bracket. An end that reaches the window's end still on the wrong side puts the row's cliff there (the cliff leaves the window, and the whole row lies on one side). A row search whose widenings run out, and rows between rows still missing the line after the last round, are problems of the track and fail its tables. The three-crossing region reaches the cliff on exactly those rows whose last run before the cliff crossed more than once, so its late edge is the cliff and a row is never declared free of it by a scan that stepped over it; the nose is the lowest coupling with the region, found to within 4 halvings of the coupling ratio of its two start rows. A region on the lowest row has its nose below the couplings. Every search run trains the model of the side it shows.

A point lies before the cliff where its skew is at or below the bracket's low end, read linearly in coupling between the rows, after it where at or above its high end, and inside the bracket (the last halving) on both. This rule is `cliff.reading`, the one function by which the study, the held-out gate, the node judge, the playback-point chooser, the playback bench and the hand checks read a table; inside the bracket it returns both sides' values, each at its end of the bracket, and the larger as the sign-off value. Each side of a track has its own model (delta_delay and delta_after), fitted only on the runs that show that side, with one more feature, the skew from its own end of the bracket over the aggressor's swing, because the delta delay before a cliff follows the cliff and not the victim's edge. A table with a cliff is two grids, one per side, on the union of their coupling rows, which hold every searched row and the nose's two rows. Each side's skew axis is measured from its own end of the bracket on every row, so the cliff lies at 0 on every row and a grid does not chase it across rows to its point limit. A node beyond the window's end holds the model's value at that end, which is read only between rows.

A held-out or judged run is read by the same rule. A run that shows the other side than the table reads is a side miss, which fails the table whatever its error. A run inside the bracket is judged at the value of the side it shows.

### Functional glitch

Where an opposite aggressor's dip on a victim that has already settled crosses 50 % by itself, the victim crosses three times at any late skew, a delta delay has no meaning, and the window's late end never closes. Per final state, net and aggressor transition of the opposite-aggressor tracks, the study simulates the glitch deck of that state at the largest coupling, and where its peak reaches half the supply it halves the coupling in logarithm 6 times between the lowest coupling and there (`CrosstalkStudy.functional_glitch`). The coupling of the first run that reaches half the supply is the start of the functional-glitch region, written with the table, and the track's couplings end at the last run below it, where its window's late end is then checked. A reader refuses a coupling in the region with that reason. Where the lowest coupling already reaches half the supply, the track has no delta-delay table and fails with its measured peak. A failed glitch run there fails the tables it decides.

### Features and models

Glitch peak (as asinh(peak / 30 mV)) and glitch width (in the logarithm of picoseconds) have one model per kit, corner and cell, each one Gaussian process with one kernel that is optimised once on the start points and then held. Delta delay, as asinh(delta / 40 ps), has one model per track and side of its cliff, fitted on that track's own runs, with the track's constant features dropped, and its kernel is optimised again whenever its points have grown by half since the last optimisation. One delta-delay model per cell took its length scales from the steepest tracks (the jumps of the long net) and read the flat tracks wrongly between their own runs: with the skew from the quiet victim, 38 of the 40 a21oi_1 tracks missed at a held-out point, where B1 to Y (A1=1 A2=0, input rising, same direction, long net) read -345 ps at 21 fF between its own runs of -77 and -67 ps against -73.6 ps simulated. Refitted per track on the same runs, 18 of 40 missed (scratch build b9, replayed from its cache). The delta delay's transform is linear within 40 ps, where the 2 ps floor of the bound rules, and logarithmic beyond, where 5 % rules, so one error of the fit costs the same share of the bound everywhere. Over the wider domain the delta delays of a21oi_1 reach -590 and +945 ps. Fitted in seconds, the worst held-out error of the same-direction tables, which have no cliff, was 1.2 to 8.9 times the bound where the delta delay was small (B1 to Y, A1=0 A2=1, input falling, long net: -20.7 ps against -2.8 ps at 17.5 fF). Fitted through the transform on the same runs it was 0.38 to 6.3 times the bound, and 7 of those 10 tables fell within it (scratch builds of this change from one cache, the second differing only in the transform). Glitch peak was fitted in volts until the node judge and the review's nodes showed the model 39 mV high on the clkinv_8 long net with a 10 ps aggressor (105.37 mV against 66.53 mV at 3.533 fF, quiet level 0). A glitch grows about in proportion to the coupling, a curve that a kernel in log coupling follows poorly in volts over two decades. Fitted through asinh(peak / 30 mV), linear within the 30 mV bound and logarithmic beyond, the same study from the same cache read 70.61 mV there and 4.1 mV off its simulation at worst over the table's 9 committed points (scratch builds m3 and m4 of this change, the second without any other change to the study).

| model | features |
|---|---|
| delta delay | the driver features of the arc and edge (as in Stage features), output before and after, direction, logarithms of both transitions, the net reduced by its first three admittance moments with a receiver's pin capacitance on every node past the driver's, fanout, logarithm of the coupling, and the skew taken as below |
| glitch peak and width | W/L of the on network that holds the quiet output, its depth, the diffusion attached to the output, quiet level, every input's level, the reduced net, fanout, logarithms of the coupling and of the aggressor transition |

The aggressor moves the victim's last crossing only while its edge overlaps the victim's, so delta delay against skew runs flat, rises, and falls to zero with kinks at both ends of the overlap. With t the quiet victim's 50 % point, the skew s enters as the position (s - t) / A, the share of the aggressor's swing done by t (the position taken from one half and clipped to 0 to 1), and the time by which the aggressor's edge ended before t, over A and over the quiet victim's 5 to 95 % span. The kinks then lie where these features bend and not inside the kernel's reach.

The features were chosen from scratch runs, whose script is not committed. They simulated a21oi_1 B1 to Y with A1=0 A2=0, input falling, opposite aggressor, short net and both ramps at 0.0531 ns, at six couplings from 0.5 to 4 fF and 51 skews 10 ps apart (306 points). A Gaussian process (anisotropic Matern, nu 2.5, one kernel optimised on its training points) was fitted on three random subsets of each size and judged on every point up to a coupling limit. The table gives the worst of the three.

| inputs | coupling up to | points judged | 25 training points | 40 training points |
|---|---|---|---|---|
| log coupling, skew | 0.8 fF | 102 | 6.46 | 6.84 |
| log coupling, skew | 2.6 fF | 255 | 14.09 | 12.29 |
| log coupling, share done and time since, from the quiet victim of each point | 0.8 fF | 102 | 1.15 | 0.42 |
| the same | 1.2 fF | 153 | 2.73 | 1.86 |
| the same | 1.8 fF | 204 | 8.62 | 7.46 |

The errors are worst errors over max(5 %, 2 ps). Those runs took the quiet timing from a straight line in coupling through one uncoupled anchor, which is what failed beyond about 1 fF: the coupled victim's own crossing then moves by a good part of the aggressor's swing. The time since the aggressor's edge ended was first taken over A only. On the a21oi_1 study at a run limit of 36, refitted with the kernel optimised on the first 20 points of every track, the worst held-out error was 4.06 of the bound (B1 to Y, A1=0 A2=1, input falling, same direction, long net, 0.92 fF, skew -170 ps, simulated -1.26 ps). Adding that time over the quiet victim's span and the logarithm of the span brought it to 0.54, because an early aggressor's disturbance decays at the victim's own pace.

### Sampling and the gate

Every delta-delay track starts from the four corners of its domain (coupling in logarithms, skew linearly in the window), 16 Sobol points and its cliff-search runs (a corner that the scan at the largest coupling also took trains once), and every glitch track from its four corners and 4 Sobol points (seed 53). Each round adds the six candidates of a track (256 Sobol points, seed 61) with the largest predicted deviation over the bound in any of its figures. A delta-delay track stops by the stop rule on delta delay and a glitch track on glitch peak and glitch width together, at the fraction 0.5, or at 80 training runs or 12 rounds. At 36 runs and three candidates a round no a21oi_1 delta-delay track met the stop rule. Each model holds at most 5000 training points. A kernel is optimised on at most 500 points, and a held-kernel fit with its leave-one-out residuals took 0.85 GB and 15.7 s on one thread at 5000 points of 26 features (2500 points: 0.30 GB and 2.6 s), so the cap of 2500 that the optimisation's gradients set does not apply. A delta-delay model holds one track's side of its cliff, far below the cap.

Every track has four held-out points from a Sobol sequence of its own (seed 59). A delta-delay track has two more at its largest coupling, half a start-grid interval inside each end of the window, and where it has a cliff, points on both sides of it: two and a half last halvings and half a start-grid interval from its bracket at the largest coupling, half a start-grid interval from it at the middle of its two highest rows, where the bracket is read between rows, and where its nose lies inside the couplings, half a start-grid interval from it just above the nose and just below the row below it. No held-out point is trained on, and the study refuses to fit when a held-out point or a committed playback point is in its training set. The model and the written table, each read by the readers' rule (inside the bracket at the side the held-out run shows), are judged against it, against max(5 %, 2 ps) for delta delay and glitch width and 30 mV for glitch peak, and a run that shows the other side than the table reads outside the bracket fails the table.

`brisk-victim xtalk` judges every table on its own. A table fails when a held-out or node error is beyond its bound, when a held-out or node run of its track failed, when fewer of its track's held-out runs settled than were drawn, when its grid reached the point limit, when its window stayed open, or when its track's sampling ended at a count limit with its stop rule beyond the bound (Node judge). The build fails on a failing table unless signoff/pending leaves it out by its key (`xtalk:KIT/CORNER/CELL/KIND/...` with the table's key columns, as the crosstalk schema gives them) with its measured error, and it also fails when such a row stands on a table that passes or that the study does not have. The writer leaves out exactly the tables named there, and the command prints each failing table's key and measured error.

### Node judge

A written table's values are model readings, and predictive deviation alone does not point at what the model has not sampled, so after the last round every written table is also judged at grid nodes of its own, each simulated like a held-out point (`CrosstalkStudy.judge_nodes`). Per table and round the judge takes the 3 nodes of largest predictive deviation over the bound, the node of largest deviation on the largest-coupling row, on a glitch table also that on the fastest-aggressor column, 2 nodes drawn with a fixed seed (67, with the track and round as streams) among the rest, and on a delta-delay table whose grid converged and whose model is known (below) the node of largest delta delay in magnitude on every coupling row of each of its grids, on both sides of a cliff, and the points at the middle coupling of every two neighbouring rows at the skew of either row's largest, on that side's own skew axis. On such a table it also takes the crest points: the midpoints of the skew intervals on either side of each row's largest, on the row and at the middle coupling of the row and each neighbouring row, the grid nodes at the far end of those two intervals, and the points on the line that joins the largest of two neighbouring rows at a quarter, half and three quarters of their coupling interval. A table is read linearly between rows and between skews. Where delta delay peaks over skew, a model that is too flat across the crest between two of its runs agrees with transistor runs at the nodes beside the crest and misses between them, and where the crest moves in skew from row to row the reading between rows misses most along the line joining the crests. An interval of a cliff table that ends beyond the window keeps its midpoint where that lies inside. A node or point that a training, held-out, judged or committed playback run already holds is not taken, and on a table with a cliff the nodes of both sides' grids whose skew lies inside the window are the candidates. A glitch track's two tables share their runs, and every run of a track is judged against each of its tables.

A table that misses at a node, by more than its bound as a held-out point would, trains on that run. A row's largest, a point between rows or a crest point at which the table is out by more than the writer's margin (half the bound) trains the model as well, because a model too flat across a crest agrees with a run there within the bound and still misses beside it, off the judged points, and the writer splits no interval until the model follows the run. The track's models are then fitted again and its tables written again, so the writer's rule splits an interval where its reading departs from the trained model, and it is judged at fresh nodes and again at the nodes of the rounds before, up to 3 times, because training moves a model away from runs that it met before. A miss in the last round stands, and a crest point past the margin there only passes. Training on runs within the bound can still move a model off transistor runs elsewhere on its track, so the judge keeps a track's training as it stood when it last trained on crest points alone, with its tables then within the bound at every held-out and judged run. A track whose final tables miss is fitted again on that training, the runs trained on since go back to its judged runs, and it keeps those tables where they hold at every held-out and judged run, else its final ones. At the end every node run that the track does not train on is judged against the final tables, and the table's verdict is the worst over its held-out points and those nodes. A node run that failed fails the table, as a failed held-out run does. The glitch models are one per cell, so a glitch track's miss writes every glitch table of the cell again.

A track whose sampling ended at a count limit (its run limit, its round limit or no candidate left) with its stop rule's worst error beyond the bound has a model that misses by more than the bound between its own runs, and a few judged nodes do not show where. Its model is not known to hold, its tables fail their gate whatever their held-out points and judged nodes show, and the judge takes no row's peak, no point between rows and no crest point on them. A track that met its stop rule, or ended at a limit with its stop rule within the bound, is known. Both the judge and the gate decide this by `crosstalk.known`. The study's own coupled deck was run at every grid node of 23 a21oi_1 delta-delay tables that passed their gate in a build of commit 46cf256 whose judge took every row's peak (scratch build m1 and its scratch runs). It put 6 of the 11 tables whose stop rule had ended beyond the bound over it (1.05 to 3.18 times, at 1 to 117 nodes each) and none of the 12 whose stop rule had ended within it. With the run and round limits doubled to 160 and 24 (scratch build m2), 17 of the 20 a21oi_1 tracks without a cliff still ended at their limit with their stop rule 1.02 to 8.41 times the bound, so more runs do not make these models known.

The judge takes a node only where no committed playback point lies, so the review's nodes of N7 and N8 and the review points of W2 and W3 are left to the bench. The N8 table came within its bound through the glitch-peak transform (Features and models). The N7 table's stop rule ended at 3.28 times the bound, so it is not known.

### Tables

Each table starts from 4 couplings spaced evenly in logarithm over its net's range and, for delta delay, 13 skews spaced evenly over the window plus the skews -A/2 and A/2, at which the aggressor's edge starts and ends at the quiet victim's 50 % point, with the anchors' couplings among its rows, or for a glitch 4 aggressor transitions spaced evenly in logarithm. The grid gains interval midpoints by the writer's rule (half of the figure's bound at every interval midpoint and cell centre) up to 81 points per axis. At 41 and at 81 points the a21oi_1 long-net delta-delay grids in skew from the victim input did not converge, because the victim's edge, and with it the kinks of delta delay against skew, moves by about 1 ns over the coupling range, and such a grid must follow that move row by row. Every row of a delta-delay table therefore carries its quiet delay (q50 at its coupling), and its skew is taken from that point.

### Playback and faults

`brisk-victim playback-points` chooses the committed points of benches/xtalk_points_KIT.csv from a build, for every delta-delay and glitch-peak table and, where a table has a cliff, for each side on that side's own grid: the middle of its steepest interval (off the grid in both axes), the middle of its last interval along each axis that changes by more than the bound, beside the cliff on the largest coupling row and on the nose's row or the first row above it, half-way from the cliff to the next skew value of that side, and the held-out location of the table with the largest model error. A point of a side is written at its skew from the quiet victim, the skew on the side's own axis plus that side's end of the bracket read linearly between rows, and is kept only inside the window where `cliff.reading` reads it on that side, so no point lies inside a bracket and a held-out location counts for the side it reads. A point on a grid node or in a cell whose corners differ by no more than the bound checks nothing and is dropped. A table left out for a miss at playback is chosen from the file of left-out tables, so that its row can be shown stale. With `--cell CELL` it chooses the points of the named victims only and carries the committed points of the others over as they stand, and the list's first line names both. The rows placed "review node" and "review midpoint" are carried over unchanged from the list before: they lie on the grid nodes of a build of commit ecabd90 where a deck sharing no code with the project found the a21oi_1 A2 to Y table (A1=1 B1=0, input falling, same direction, long net) and the clkinv_8 glitch-peak table (A=1, long net) beyond their bound (design review, N7 and N8), and at the interval midpoints beside those nodes. The rows placed "review point" are carried over the same way: they lie at the grid nodes and points of a build of commit 46cf256 where the playback bench found 20 written delta-delay tables of a21oi_1, mux2_2 and fa_1 beyond their bound (design review, W2), and between the skew nodes beside a row's crest of builds of commits 5bad60e and 5a330c6 where it found 10 and 6 more (W3). On that build the bench gave 2.19 times the bound on the first (table -76.47 ps against -85.85 ps at 2.798 fF and -191.47 ps of skew) and 38.84 mV on the second (scratch build w0). The playback bench (benches/xtalk_playback.py, its own decks, sharing with the study only the readers' rule, src/brisk_victim/cliff.py, which it loads by its path) simulates each point with the netlist and models that signoff supplies, leaving every output of a victim copy or a receiver open on a node of its own but the measured one (the inputs of a cell are the pins that its table rows name, and a row that leaves one out is refused), reads the table by that rule, takes the side of the cliff that its own run shows from the run's last crossing against the aggressor's 50 % point, judges a point inside a bracket at the value of that side, counts a point whose run shows the other side than the table reads outside the bracket as a side miss, skips the points of a table that signoff/pending leaves out for any reason but a miss at playback and says so, and prints the worst delta-delay error over max(5 % of the simulated delta, 2 ps), the count of side misses and the worst glitch-peak error in mV over the judged points. They are spec rows, at most 1 and 30 mV, those of clkinv_8 in signoff/sky130hd.limits.toml, which both sign-off configurations include, and those of a21oi_1 in signoff/sky130hd.toml.

A table that signoff/pending leaves out is still written, to CELL.left-out.csv beside the victim's tables and in the same format, which only the playback bench reads. The bench plays back the committed points of a table whose row starts with "misses at playback" from that file and keeps them out of its spec figures. For each such table it prints a line of the form `left-out table KEY: worst R of its bound over N points`, with R the worst error over max(5 %, 2 ps) for delta delay or over 30 mV for glitch peak, and writes the same figures (key, kind, points, worst_ratio) to left-out.csv in its sign-off folder (build/signoff/NAME/spec/BENCH/CORNER/). `brisk-victim pending --signoff build/signoff/NAME` fails when such a table is at or below 1.0 of its bound, when a table left out for a held-out miss passed its gate in the victim's results (build/xtalk/KIT/CORNER/CELL.json), and when a figure or verdict that it must read is missing or garbled, so that no row stands on a table that has come within its bound. It checks the build that made those tables. `make test-whole` checks every row, and `make test`, whose build and sign-off take only the kit's sample of victims, prints the rows of the other victims as not checked by this sample.

Each fault build runs the whole crosstalk study of its cell in signoff's copy of the project. The study exits 3 when it has written every table but its own gate fails, which a fault build takes as built, because the fault is judged by the bench on those tables; an error that stops the study fails the build.

| fault | patch | build | caught by |
|---|---|---|---|
| coupling capacitor scaled by 1000 | tests/faults/coupling_x1000.patch, in the coupled deck's rendering, where the stop time and step follow the rendered value | the whole crosstalk study of clkinv_8, in signoff/sky130hd.toml only | spec delta_delay_clkinv_8 |
| coupling capacitor scaled by 2 | tests/faults/coupling_x2.patch, in the coupled deck's rendering, where the stop time follows the rendered value | the whole crosstalk study of clkinv_8 | spec delta_delay_clkinv_8 |
| glitch polarity inverted | tests/faults/glitch_polarity.patch, in the switch-level quiet level | the whole crosstalk study of clkinv_8 | spec glitch_peak_clkinv_8 |

The crosstalk faults are planted on clkinv_8, the victim of CI's fixed sample, so that their builds find that victim's runs in the cache and simulate only the decks the patch changes. coupling_x1000 is the fault of the architecture's table, a femtofarad value read as picofarads, and coupling_x2 stands beside it as a variant that is harder to catch, because its tables miss by about the delta delay itself and not by a thousand times it. A coupling 1000 times too large gives a coupled deck of clkinv_8 a time constant of up to about 220 times its ramps, and at a step of the ramps' size every such run took the 5000-step cap at 7.1 CPU s (design review, X10). The coupled deck therefore takes its step from the constant (a 53rd of it) where settling at the ramps' step would take more than 5000 steps, which is where the ramps are shorter than about a sixteenth of the constant, and ngspice still lands on every breakpoint of the ramps. No clean deck of the three victims comes near that, the largest constant being a21oi_1's at about 7.4 ramps on its long net. On four faulted clkinv_8 decks the constant's step moved the delta delay by 0.12 to 0.76 % against the same decks at a 5 ps step (scratch runs cx1000), at most 0.15 of the bound. The glitch deck keeps the ramps' step, because its peak falls within the aggressor's ramp and its clean decks at the fastest aggressors already reach the cap (80 of a21oi_1's 648 and 8 of mux2_2's 618 in a build of commit ecabd90). The rebuild of coupling_x1000 took 1123 s on two cores (CI budget document, Faults), more than CI's budget holds, so it is judged only in the sign-off of every victim. The playback bench, run by `signoff sim` on the faulted tables of clkinv_8, printed a worst delta-delay ratio of 11811.4, against 0.48 on the clean tables.

### Cost and results

`brisk-victim xtalk-sweep` is the brute-force sweep of the crosstalk tables. It takes the skew window from its own anchor and window runs, starts from the study's start grid, refines every table from its own simulated midpoints by the writer's rule, runs every point afresh without the cache and counts every run. The study of the three victims ran in `make test-whole` from an empty build folder on six jobs, pinned to six cores of this eight-core machine, with the code of commit a302891 (scratch build tw2), beside a CI run on the other two cores. The sweep of clkinv_8 (`brisk-victim --build B xtalk-sweep --kit sky130hd --corner tt --jobs 2 --cell sky130_fd_sc_hd__clkinv_8`) ran with the code of commit 9b55a6e; it does not depend on the cliff search, whose runs are the study's own.

| cell | study runs | of them cliff search and scans | of them node runs | sweep runs | study CPU s | sweep CPU s | study runs and CPU s before the cliff search (commit 92a83ca) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 834 | 156 | 103 | 1985 | 788 | 2177 | 850, 645 |
| sky130_fd_sc_hd__a21oi_1 | 7095 | 2490 | 764 | not run | 5553 | not run | 5930, 2632 |
| sky130_fd_sc_hd__mux2_2 | 5563 | 1268 | 612 | not run | 5678 | not run | 5299, 2854 |
| sky130_fd_sc_hd__fa_1 | 20,286 | 5475 | 1972 | not run | 55,493 | not run | |

The cliff search took 66 to 270 runs on each of a21oi_1's 11 tracks with a cliff, against the 77 to 239 runs of its arithmetic in the CI budget document, and 67 to 80 on mux2_2's 6. The a21oi_1 tracks with a nose took the most (149 to 270). A track whose step stays within its bound on every start row (all four of clkinv_8's, and most short-net tracks) keeps only its scan and two or three runs a row. The CPU seconds of a21oi_1 and mux2_2 about doubled, most of it in the grids of the tables with a cliff, which reach the point limit on both sides (72,905 and 29,632 grid points in the written and left-out tables), and in the fits of their side models; the two builds ran beside different loads, so the CPU seconds compare only roughly. On clkinv_8 the study took 0.42 of the sweep's runs and 0.36 of its CPU seconds. The sweeps of a21oi_1 and mux2_2 were not run over this domain.

In that build every clkinv_8 table passed its gate, at 0.59 of the bound at worst for delta delay (a judged node). Of a21oi_1's 72 tables, all 32 glitch tables and 27 of the 40 delta-delay tables passed their gate, against 24 before, and 26 are written, N7 staying out for its miss at playback; of mux2_2's 80, all 32 glitch tables and 42 of the 48 delta-delay tables, as before. The tables left out stand in signoff/pending with their own causes. All 11 a21oi_1 tables with a cliff miss by 1.06 to 94.44 times the bound and 10 of them reach the point limit; their worst points lie on both sides of the cliff (6 before it, 5 after it), at low and middle couplings on 10 of them, where the cliff's step is small, and none at the nose. The side models read spikes between their own runs there, and the kernel of such a model holds all its features but one or two at their largest length scale (design review, X14). Five of mux2_2's 6 tables with a cliff miss by 1.29 to 32.57 times, S to X (A0=0 A1=1, input rising, long net) with 3 judged runs on the other side of the cliff than its table reads, and its sixth (A1 to X, A0=0 S=1, input rising, long net) is written. The cliff search itself held: no run after the cliff crossed 50 % more than once, the nose of the three-crossing region lies at 6.89 fF (the row below it at 6.17 fF) on the four a21oi_1 long-net tracks with the input falling and A1, A2 or B1 (A1=0 A2=1 or A1=1 A2=0) switching, at 8.61 fF on B1 with A1=0 A2=0 and at 18.8 fF on the two with the input rising, and four long-net tracks missed the line between their rows at 19.86 fF by 3.93 to 6.57 ps after three rounds of rows between rows (design review, K4). No opposite-aggressor track's settled victim reached half the supply at its aggressor transition, so no table has a functional-glitch region. Of the tables that missed before, a21oi_1 B1 to Y (A1=0 A2=0, input falling, opposite, short net) and mux2_2 A1 to X (A0=0 S=1) now pass, and a21oi_1 B1 to Y (A1=1 A2=0, input rising, same, long net) plays back within its bound; mux2_2 S to X (A0=1 A1=0, input rising, same, long net) now misses at a judged node by 1.19 times.

With the coupled deck's stop taken from the anchors (section Crosstalk), the three victims were built again from an empty build folder with the code of commit 3d5b652 (scratch build f1): clkinv_8 on two jobs, a21oi_1 and mux2_2 on eight, beside a crosstalk study of fa_1 held at the lowest priority. clkinv_8 made the same 834 runs and mux2_2 the same 5563. Every table of the three came out with the verdict of scratch build tw2, with the same node runs and the same worst errors over the written tables (0.59, 0.95 and 0.95 of the delta-delay bound), so signoff/pending stands as it was. Of the 19 tables left out for a gate miss, 13 gave the worst figure of their row again and 6 with a cliff moved, mux2_2 A0 to X (A1=1 S=0, input rising, opposite, long net) from 8.83 to 6.19 times the bound and the other five by at most 0.72 times, which their rows, taken from scratch build n3, do not show. The `signoff run signoff/sky130hd.toml` of that build ended in SIGNOFF PASS with the playback figures of tw2 (0.27, 0.95 and 0.97 of the delta-delay bound, 10.1, 10.7 and 12.1 mV, no side miss) and its five faults, coupling_x1000 caught at 7.42e9 times the bound. The a21oi_1 study was stopped once and started again from its cache, so its count of 4660 runs leaves out the runs of the first start. Their CPU seconds (928, 2333 for the second start and 5466) were taken beside other loads than tw2's and do not measure the change.

fa_1 is a victim with CIN as its receiver pin, as an adder's carry feeds the next stage's, so a deck of the long net holds eight copies of the cell. Its study ran in scratch build f1 of commit 3d5b652 on six jobs pinned to six cores, for 67 of its 211 minutes at the lowest priority beside the other victims' builds, and the row above gives its figures. Its 144 delta-delay tracks (18 arcs and side states, two input edges, two directions, two nets) and 32 glitch tracks (8 states, two outputs, two nets) made 20,286 runs, of them 5475 in the cliff search and scans and 1972 node runs, 2.08 CPU s a run over the 8664 runs whose batches were timed to their end. All 64 glitch tables and 116 of the 144 delta-delay tables passed their gate, at 1.00, 0.23 and 0.71 of the bound at worst over the written tables (delta delay, glitch peak, glitch width). The 28 tables that missed all lie on the long net: the 18 with a cliff, each of them with a nose, and 10 without, 9 of them with an opposite aggressor, at 1.27 to 32.82 times the bound. They stand in signoff/pending by their keys. Two tables whose gate passed miss at their committed points, A to SUM (B=1 CIN=1, input falling, opposite, long net) at 1.80 times the bound at its steepest interval and B to COUT (A=1 CIN=0, input rising, same, short net) at 1.33 times at its last coupling interval, and they are left out by rows that name the miss at playback, so 114 delta-delay tables are written. The playback points of fa_1 were chosen from these tables by `brisk-victim playback-points --cell sky130_fd_sc_hd__fa_1`, and the committed points of the other three victims stand as they were. Played back at those points by `signoff run signoff/sky130hd.toml --only spec` on that build, fa_1's written tables give 0.99 of the delta-delay bound and 8.0 mV of glitch peak with no side miss over 494 judged points, and the two tables left out for their miss at playback read 1.80 and 1.33 times over their 3 and 4 points.

With the crest points beside each row's largest and on the line joining the largest of neighbouring rows, the training on crest points past the writer's margin, the judging of earlier node runs in every round and the return to the training before the crest training (Node judge), every victim was built with the code of commit bea6631 (scratch build d4) from the cache of scratch build d0, a build of commit ed9a8c5 from an empty build folder, and of the builds between them. Its sampling is d0's run for run, and its judges took 477, 1865, 2431 and 10,259 node runs against the 274, 1226, 1526 and 5416 of d0, so the studies come to 1208, 8196, 7382 and 28,573 runs against 1005, 7557, 6477 and 23,730. The tables written are 8 of clkinv_8's 8 delta-delay tables, 12 of a21oi_1's 40, 29 of mux2_2's 48 and 64 of fa_1's 144, and every glitch table. The delta-delay tracks whose sampling ended at their limit with the stop rule beyond the bound are 0, 28, 19 and 78, and no table with a cliff is written. Over the written tables the worst errors at held-out points and judged nodes are 0.48, 0.71, 0.88 and 0.9996 of the delta-delay bound, 0.34, 0.57, 0.41 and 0.23 of the glitch-peak bound and 0.48, 0.79, 0.87 and 0.71 of the glitch-width bound. The playback bench gives 0.38, 0.56, 0.89 and 0.88 of the delta-delay bound and 10.1, 10.7, 12.1 and 8.0 mV of glitch peak, with no side miss, at 36, 89, 143 and 330 points, and each of the 16 tables left out for a miss at playback reads 1.01 to 4.31 times its bound from the file of left-out tables (`signoff run signoff/sky130hd.toml --only spec` on d4 with the pending rows of commit e467091). On d0 the same bench put the six tables of the review points of a build of commit 5a330c6 (W3) beyond their bound, at 1.005 to 1.34 times. On d4 they play back at 0.21 to 0.89 of it, and so does mux2_2 A0 to X (A1=1 S=0, input falling, opposite, long net), which missed beside its crest at 1.26 times on the build of commit 23d7aed, at 0.53. Two fa_1 tables that d0 wrote within their bound miss at a judged node of d4's last round after training on crest points within the bound, B to SUM (A=1 CIN=1, input rising, opposite, short net) at 1.09 times and CIN to SUM (A=0 B=1, input rising, same, long net) at 1.04 times, and are left out by their gate. The second had its held-out point at 21 fF and -259.5 ps at 1.10 times its bound before the judge's first round, so it had no training to go back to (a run of the fa_1 study of commit 8b873f2 with the judge's rounds printed). README, Results, names the tables left out.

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
| ngspice's trapezoidal integration leaves a spurious pin current of a few nA for tens of ns after an edge, which the pin deck's settle check read as charge still moving, so mux2_2 A0 had no capacitance | the pin deck of mux2_2 A0 (A1=0 S=0) with a 16 ns hold: 3.34 nA at its end with trapezoidal integration and 0.17 pA with gear, the charge -2.3950 and -2.3954 fC | the pin deck sets `.option method=gear` |
| Yosys 0.69 keeps ABC's merged Liberty in a cache under the temp folder that every run shares, and a run warned "ABC: failed to rename ... falling back to liberty format" | a mapping run beside another | synth/map.tcl turns the cache off with `libcache -scl -disable` |
| signoff copies the project with its .venv for a fault, and the editable install in it points at the original src/, so a fault build runs unpatched code | a scratch fault whose build listed the copy's folders (.venv among them), and the install's .pth file, which names the original tree's src/ by its absolute path | fault builds run with PYTHONPATH=src (tests/test_faults.py) |
