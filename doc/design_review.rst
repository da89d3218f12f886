Design review
=============

The table holds each finding of the design reviews with its failing case, its severity, its fix or the reason for none, and the test or run that covers it. Where the part is not built yet, the state names its row in signoff/pending.

Rows DR1 to DR10 and M1 to M4 come from the design review of the first plan, C1 to C4 from the second review of the plan, R1 to R5 from the review of the first landing, S1 to S6 from the review of the sampling change, P1 from the runs that chose the start of the study, X1 to X4 from the building of the crosstalk study, X5 to X10 and XD1 to XD5 from the review of the crosstalk landing and of the crosstalk domain, X11 to X15 from the building of that change, X16 to X21 from its repair, L1 to L8 from the building of the six-cell sky130 library, L9 to L11 from the crosstalk study of fa_1, N1 to N8 and K1 to K5 from the review of the crosstalk repair and the six-cell library, W1 from the building of the node judge, W2 and W3 from its repairs and D1 from the review of the documents. Severity is high where a wrong number can reach a written library or sign-off can pass something it should not, medium where a build fails, CI runs over budget or a check is missing, and low for cost, clarity or a part of a later release.

.. list-table::
   :header-rows: 1
   :widths: 4 14 24 6 20 22 10

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - DR1
     - ASAP7 cells are unreadable without flattening the ``PM_`` networks
     - INVx1_ASAP7_75t_R contains only M0 and M1 and reaches A and Y through ``PM_`` resistor subcircuits, so a reader of ports and transistors finds Y connected to nothing and evaluates X for every vector. A file of the cells alone lacks those subcircuits and stops ngspice, and $ tokens are left on continuation lines.
     - medium
     - Every X instance is flattened. A connectivity view joins nets linked by resistors and ignores capacitors for the evaluator and the features, and the prepared file keeps every R and C and drops every $ token.
     - tests/test_switch.py::test_asap7_functions_match_liberty (INVx1, AOI22xp5, BUFx4 and NAND2xp5 from the .sp against the shipped Liberty), tests/test_netlist.py::test_prepare_asap7_keeps_parasitics (the kit's count of R and C in the prepared AOI22xp5), tests/test_netlist.py::test_prepared_asap7_runs_in_ngspice
     - reader built, the ASAP7 library is pending (release1:kit:asap7)
   * - DR2
     - negative and non-monotonic waveform times
     - For clkinv_8 at 1.5 ns input transition and 0.5 fF, the output passes 5 to 40 % before the input reaches 50 %, so a logarithmic target is NaN and the fit stops. Levels predicted one by one can also come out of order.
     - high
     - Times run from the start of the input edge and each level is taken at its last crossing in the edge's direction. The targets are the first time through asinh and ten gaps in logarithms, and delay and transition are formed only when a table is written.
     - tests/test_runner.py::test_negative_delay_point, tests/test_waveform.py::test_bump_before_the_edge_is_not_taken, tests/test_waveform.py::test_delay_may_be_negative, tests/test_waveform.py::test_levels_out_of_order_fail, tests/test_model.py::test_negative_first_time_round_trips
     - built
   * - DR3
     - delta delay as a difference of two predictions cannot hold 2 ps
     - mux2_2 X rising into 0.1 pF takes about 480 ps, so an error of 1 % in each prediction gives about 7 ps on their difference, while the bound is 2 ps for any delta under 40 ps. A stop rule relative to the predicted value does not see this error.
     - high
     - The coupled-stage deck runs a coupled victim and a copy with a quiet aggressor in one transient. Signed delta delay and glitch peak are targets of their own, in seconds and volts, and sampling stops against the bound of each figure.
     - tests/test_playback.py (the bench), signoff spec rows delta_delay_clkinv_8 and delta_delay_a21oi_1 at the committed points, tests/test_xtalk_handcheck.py::test_delta_delay_against_a_second_simulation
     - built
   * - DR4
     - crosstalk grids gain no points
     - For a21oi_1 A1 to Y fall, the peak of delta delay over skew lies between two coarse grid points and interpolation misses it by half the peak.
     - high
     - Midpoint refinement applies to every grid and is judged against the bound of that figure. The schema states that tables are read linearly and carries the pi values and the coupling split.
     - tests/test_liberty.py::test_refine_one_axis, tests/test_liberty.py::test_refine_both_axes, tests/test_liberty.py::test_refine_just_past_the_margin, tests/test_crosstalk.py::test_table_read_off_the_grid_in_both_axes, tests/test_crosstalk.py::test_table_read_in_the_last_interval_of_both_axes, playback points on the steepest skew interval of benches/xtalk_points_sky130hd.csv
     - built
   * - DR5
     - one Gaussian process per kit cannot be fitted in time or memory
     - sky130 timing alone needs about 1500 points. One likelihood evaluation takes 13.5 s at 2000 points and a full fit more than 5 minutes at 1000, and mixed targets leave holes that the fit refuses.
     - medium
     - One model per kit, corner, cell and target kind with device features as inputs. The kernel is optimised once on at most 500 points and then held, the training count is capped below 4 GB, and the fitted model is cached under the hash of its data.
     - tests/test_model.py::test_kernel_points_cap_draws_one_subset, tests/test_model.py::test_save_and_load_predict_alike, fit time and memory per model in the CI budget document
     - built
   * - DR6
     - one prepared netlist for the whole kit invalidates the cache on any fault
     - The clkinv_8 length patch changes build/sky130hd/cells.sp, which every deck includes, so the rebuild for that fault characterises the whole kit again (about 20 CPU minutes).
     - low
     - One prepared file per cell, each deck includes only its own cells, and each fault build is limited to its kit, corner and cell.
     - tests/test_netlist.py::test_prepare_sky130 (one file per cell), tests/test_cache.py::test_key_changes_with_every_input, tests/faults/clkinv_8_pulldown_length.patch in the signoff faults check (its rebuild time in the CI budget document)
     - fixed
   * - DR7
     - the coupling x1000 fault ends in failed runs
     - With 10 fF rendered as 10 pF on an a21oi_1 victim, the 50 % point moves to about 140 ns, past a stop time taken from the nominal delay of the sample. Every measure fails and the arc drops out instead of showing a value out of tolerance.
     - high
     - The stop time comes from the circuit as rendered and is doubled up to a fixed count before a point fails. Failed points are not replaced silently, the writer drops only listed parts, and the bench fails on a committed point that has no row.
     - tests/test_runner.py::test_an_unsettled_point_runs_again_with_a_longer_stop, tests/test_runner.py::test_a_point_that_never_settles_fails, tests/test_crosstalk.py::test_coupled_stop_time_follows_the_coupling, signoff faults check coupling_x2, the fault at twice the coupling since X10 (caught by spec delta_delay_clkinv_8 at 9.16 times the bound in the two-core CI run of commit efc04a6), and coupling_x1000, the fault as named here, in the sign-off of every victim since N1 (caught at 7665.47 times the bound in ``make test-whole`` of commit 92a83ca)
     - built
   * - DR8
     - the mux2 rise and fall swap hides where the delays cross
     - For mux2_2 A0 to X the rise and fall delays agree within 2 % near 0.1 pF, so a swap of the delays alone passes at 5 to 7 grid points, and the points chosen by signoff may fall there.
     - high
     - The patch swaps the whole edge of the A0 to X group, transitions included (they differ by about 2x there), and the fault entry names that item.
     - tests/faults/mux2_edge_swap.patch in the signoff faults check, which names arcs item sky130_fd_sc_hd__mux2_2/tt/slew/A0-X/fall; in the written library the A0 to X delays cross near 50 fF at 10 ps of input transition, 100 fF at 0.65 ns and 200 fF at 1.5 ns, where the transitions differ by 1.9 to 2.3 times (scratch build b2)
     - fixed
   * - DR9
     - CI over budget once slow and fast corners are added
     - 2 kits by 3 corners at 20 CPU minutes each take 60 minutes of wall time on two cores before faults and signoff.
     - medium
     - A CI time table sums every step on two cores with 10 minutes in reserve. A corner that does not fit is built from a fixed sample of cells under its own signoff configuration.
     - the CI budget document against the timings of CI
     - built for sky130 tt, other corners pending
   * - DR10
     - the first issue carried two issues' work
     - The first issue held 14 deliverables ahead of any crosstalk, and both crosstalk faults waited until the fifth issue.
     - low
     - The first issue is limited to two sky130 cells with a lone load capacitor, and the crosstalk slice comes next.
     - this release builds clkinv_8 and a21oi_1 with a lone load capacitor
     - built
   * - M1
     - ABC cannot map without a two-input NAND and a buffer
     - A library without a two-input AND, NAND, OR or NOR makes ABC warn, and ABC then cannot map at all.
     - medium
     - Each library gains a two-input NAND (and sky130 a buffer) characterised by the same method, and the remaining notes of ABC are listed with their reasons.
     - nand2_1 and buf_1 in the library; ``brisk-victim map`` (Method, Mapping) in the built checks (tests/test_mapping.py::test_map_on_written_library), whose unit tests fail on every other warning or error of Yosys and OpenSTA
     - fixed
   * - M2
     - a process that dies in a batch fails points it did not cause
     - When one ngspice process dies, every point of its batch that had not finished fails, although nothing in those points caused it.
     - medium
     - Unfinished points are run again one by one, and only the complete output of a point is cached for that point.
     - tests/test_runner.py::test_a_crash_in_a_batch_reruns_its_points_alone, tests/test_runner.py::test_an_unfinished_point_is_run_again_alone, tests/test_cache.py::test_incomplete_output_is_not_stored
     - built
   * - M3
     - net features of a lone capacitor must stay finite
     - A lone capacitor has zero net resistance, and the logarithm of that resistance is not finite.
     - medium
     - The net features are chosen to stay finite for a lone capacitor.
     - tests/test_features.py::test_lone_capacitor_features_are_finite
     - built
   * - M4
     - delays use the last 50 % crossing
     - A victim pushed back across 50 % would be measured at its first crossing, too early.
     - high
     - Delays and delta delays are taken at the last 50 % crossing, and every level is measured with ``rise=last`` or ``fall=last``.
     - tests/test_decks.py::test_stage_deck_lines, tests/test_waveform.py::test_bump_before_the_edge_is_not_taken, tests/test_crosstalk.py::test_coupled_reading
     - built
   * - C1
     - delta delay jumps with skew near the break
     - Where an opposing aggressor stops pushing the victim back across 50 %, the last 50 % crossing and with it the delta delay jump with skew, so a skew table read linearly cannot meet its bound near the jump.
     - high
     - Every run is labelled by its side of the cliff, the cliff is searched with counted runs on every row and fitted per side, and every reader takes a query's side and value by one rule (Method, section Crosstalk, The cliff; K1, K4).
     - tests/test_cliff.py, tests/test_playback.py::test_cliff_is_read_on_the_point_side, tests/test_xtalk_handcheck.py::test_cliff_against_a_second_simulation, the cliffs of the crosstalk report
     - built; the tables with a cliff that miss their bound stand in signoff/pending by their keys (release1:crosstalk:skew-break)
   * - C2
     - crosstalk rows do not name the measured node
     - A row that does not name its node lets the characterisation deck and the playback bench measure delta delay and glitch at different nodes of the victim net, so the bench compares unlike figures.
     - high
     - Delta delay and glitch are defined at the receiver pin, every row and the schema name that pin, and the characterisation deck and the playback bench both measure there (Method, section Crosstalk).
     - tests/test_crosstalk.py::test_coupled_deck_renders_both_victims (the far receiver pin is measured), the receiver_cell, receiver_pin and receiver_node columns of every row, tests/test_playback.py
     - built
   * - C3
     - an arc that misses its bound at unseen points is still written
     - A timing group whose unseen points miss their bound goes into the written library like any other.
     - high
     - ``brisk-victim liberty`` fails unless the pending list leaves the group or cell out with its measured error.
     - tests/test_gate.py
     - fixed
   * - C4
     - ramp and shaped inputs use different time origins
     - A ramp and a shaped input of the same shape give different targets, because their times start from different points of the input.
     - high
     - Every stage time is measured from the 5 % point of the input.
     - tests/test_origin.py
     - fixed
   * - R1
     - a grid point outside its bound
     - The written a21oi_1 A1 to Y rise_transition at 0.1225 ns and 0.5 fF is 41.04 ps where ngspice gives 38.80 ps (5.8 % high, bound 2 ps). The error is a bump of the model on the lightest-load row, and none of the six Sobol held-out points per arc lands on it.
     - high
     - The model could not follow the bend of the output transition where the input transition passes the driver's own time constant, because that bend runs diagonally in log transition and log load. A feature of the input transition over the driver's time constant was added. Held-out points are also placed on the lightest-load row and the fastest-transition column, and the gate judges the written table as well.
     - tests/cases/review_r1.toml compared with the written table by tests/test_handcheck.py::test_review_point_matches_written_table, tests/test_features.py::test_vector_matches_names, tests/test_sampling.py::test_held_out_points_include_domain_edges
     - fixed
   * - R2
     - a failed held-out run passes the gate
     - When all six held-out runs of an input edge fail to settle, only settled points are judged, so both tables of that edge are written without a judgement.
     - high
     - A failed held-out run fails the gate.
     - tests/test_gate.py::test_failed_held_out_runs_fail_the_gate, tests/test_gate.py::test_short_held_out_set_fails_the_gate
     - fixed
   * - R3
     - two timing groups from one pin are refused
     - mux2_2 S to X and fa_1 SUM each need a positive_unate and a negative_unate group from one pin, and the writer stops with "two arcs from one input".
     - medium
     - Repeats are checked on the pair of related pin and sense.
     - tests/test_liberty.py::test_two_sense_group_written_and_read, tests/test_liberty.py::test_repeated_pin_and_sense_refused
     - fixed
   * - R4
     - features dropped as constant are ignored later
     - A model trained on ramps into lone capacitors answers a query at fanout 3 with a shaped input exactly as it answers a ramp into a lone capacitor.
     - high
     - Dropped columns are kept with their value, and a query that differs in one of them is refused.
     - tests/test_model.py::test_query_differing_in_a_dropped_feature_is_refused
     - fixed
   * - R5
     - an input that does not start at zero time gives a wrong delay
     - With the 5 % point of the input at 100 ps and the output 60 ps after the 50 % point of the input, the delay reads -40 ps.
     - high
     - Such an input is refused or shifted, and the offset is kept for the path.
     - tests/test_origin.py::test_shifted_input_is_refused, tests/test_origin.py::test_from_origin_keeps_the_offset
     - fixed
   * - S1
     - a written-table gate per side state fails correct tables
     - For a21oi_1 B1 to Y rising the table holds the slowest state (about 2 R of pull-up), so a held-out point of the A1=0 A2=0 state (about 1.5 R) reads about 33 % high and a correct table fails.
     - medium
     - Held-out locations are drawn per timing group and edge, every side state is simulated there, and the table is judged against the largest value of each figure over the states.
     - tests/test_gate.py::test_table_judged_against_the_slowest_state (two states of unequal delay, in both orders)
     - fixed
   * - S2
     - a wall-time ratio depends on the core count
     - The fit runs serially and the sweep in parallel, so the same code gives a ratio of about 0.45 on two cores and about 1.0 on eight.
     - low
     - The ratio is taken in CPU seconds with child processes included, and the sweep goes through the same batched runner.
     - ``brisk-victim benchmark``, run outside CI, with its report in reports/ (CPU seconds with children, core count and jobs)
     - fixed
   * - S3
     - the brute-force count is set by the model under test
     - A bump in the model adds index rows and a tighter refinement margin doubles the written grid, so a worse model shows a better ratio.
     - medium
     - The sweep refines the kit grid from its own ngspice midpoints by the rule of the writer and counts every run.
     - ``brisk-victim sweep`` and ``brisk-victim benchmark``, tests/test_benchmark.py::test_run_count_holds_every_midpoint_and_centre_refine_evaluated, tests/test_benchmark.py::test_each_table_takes_the_largest_value_over_the_states
     - fixed
   * - S4
     - the error budget does not close once the table is judged
     - At a cell centre, interpolation may use half the bound per axis and the model up to the whole bound, so a converged table can miss by 1.5 times the bound.
     - high
     - The stop fraction plus the refinement margin at a cell centre is held to at most the bound.
     - tests/test_liberty.py::test_refine_checks_cell_centres, tests/test_liberty.py::test_refine_splits_the_axis_that_misses_more, the table gate on held-out points (tests/test_gate.py::test_table_read_between_grid_points)
     - fixed, with the stop rule at 0.5 and the refinement margin at 0.5 (tests/test_study.py::test_stop_fraction_and_refinement_margin_stay_within_the_bound)
   * - S5
     - the brute-force sweep breaks the CI budget
     - Six sky130 cells have 66 arcs and edges, which is about 5700 separate runs or 24 to 30 minutes on two cores.
     - medium
     - The benchmark runs by command outside CI, and CI reports run counts only.
     - ``brisk-victim benchmark`` refuses to run where CI is set (tests/test_benchmark.py::test_commands_refuse_an_unknown_kit_and_ci), and doc/budget.md holds no sweep
     - fixed
   * - S6
     - the study costs more than the brute-force sweep it replaces
     - At review (8 cores, 8 jobs, three rounds alternating, empty cache) the study of clkinv_8 and a21oi_1 took 1.4 times the CPU seconds of a sweep of its written tables run one process a point (median 1118 s against 776 s). Kernel optimisation was about three quarters of a21oi_1's wall time, and all twelve arcs and edges ran to their run limit because the summed deviation never fell below a fifth of the bound.
     - medium
     - The stop rule judges leave-one-out residuals and the errors of the last round's points at half the bound. The start is 16 Sobol points and the four corners, chosen by measurement. The first time and the shared gaps each take one kernel, optimised without restarts under a noise ceiling of 1e-5.
     - tests/test_sampling.py::test_rule_stops_just_under_the_fraction, tests/test_sampling.py::test_rule_goes_on_just_past_the_fraction, tests/test_sampling.py::test_rule_takes_the_worst_in_either_order, tests/test_model.py::test_leave_one_out_matches_refits_without_each_row, and the benchmark report of sky130hd at tt (commit 7a5833c, 8 cores, 8 jobs, two repeats), in which the study took 0.10 of the sweep's runs (536 of 5182) and 0.15 of its CPU seconds (134.6 s against 887.2 s)
     - fixed
   * - P1
     - a held kernel optimised on few start points takes the surface for noise
     - With a start of 8 Sobol points and the noise ceiling at 1e-2, the kernel of clkinv_8 was optimised on 24 points with a noise level of up to 1.7e-3 of the normalised variance, and its worst held-out error was 1.33 of the bound after 36 runs per arc and edge (1.83 with the gaps sharing one kernel). At 24 start points the same settings passed.
     - high
     - The noise ceiling is 1e-5, because ngspice repeats a run exactly, and the start holds 16 Sobol points. The stop rule does not guard against it, because its residuals are formed with the same kernel. In run s8, a21oi_1 B1 to Y (A1=0 A2=1, input fall) stopped by the rule after 24 points with a held-out error of 1.25 of the bound, and the held-out gate is what fails such a build.
     - the scratch runs s8, s8g0, s8n5 and n5s16 in the Choice of the start table of the method document, and the held-out gate of every build
     - fixed
   * - X1
     - a delta-delay model on plain skew cannot hold 2 ps
     - Delta delay against skew runs flat, rises and falls to zero with kinks at both ends of the aggressor's overlap with the victim's edge. A Gaussian process on log coupling and skew missed by 6.5 to 14 times the bound on a21oi_1 B1 to Y (A1=0 A2=0) at 25 and 40 training points.
     - high
     - The skew enters as the share of the aggressor's swing done by the quiet victim's 50 % point and the time by which its edge ended, so the kinks lie where the features bend, and each victim's coupling is kept where the kinks do not move with it (Method, section Crosstalk).
     - the scratch runs in the Features and models table of the method document, the held-out gate of every crosstalk build, the playback spec rows
     - fixed; over the wider domain of X6 the a21oi_1 tables that miss stand in signoff/pending by their keys
   * - X2
     - an early aggressor's disturbance decays at the victim's pace, not the aggressor's
     - With the time since the aggressor's edge taken over its swing only, the a21oi_1 study at a run limit of 36 read a held-out point (B1 to Y, A1=0 A2=1, input falling, same direction, long net, 0.92 fF, skew -170 ps) at -9.39 ps against -1.26 ps simulated, 4.06 of the bound.
     - medium
     - That time is also taken over the quiet victim's 5 to 95 % span, with the span's logarithm as a feature. The same study then read that point at -2.42 ps (0.58 of the bound).
     - the held-out gate of every crosstalk build
     - fixed
   * - X3
     - a playback point at a table corner is a training point
     - The first point list read the glitch tables at their largest value, which lies at the largest coupling and the fastest aggressor, a corner of the domain that the study trains on, and the fault builds stopped on the refusal instead of playing back.
     - medium
     - Points on the grid are taken away from the table's corners, and the study refuses to fit when a committed point is in its training set.
     - tests/test_crosstalk.py::test_training_on_a_playback_point_is_refused, tests/test_playback_points.py::test_grid_nodes_and_flat_cells_are_not_chosen (points are chosen off the grid nodes, corners included)
     - fixed
   * - X4
     - a fault build runs the original tree's code
     - signoff copies the project with its .venv, whose editable install points at the original src/, so a patch in the copy changes nothing that the build command runs.
     - high
     - Every fault build runs the copy's own sources first (PYTHONPATH=src).
     - tests/test_faults.py::test_every_patch_has_a_fault_entry_with_a_limited_build, signoff faults check
     - fixed
   * - X5
     - glitch tables leave out the fast aggressors
     - On a21oi_1, short net, 1 fF, the study's own glitch deck gave 157.1 mV at a 10 ps aggressor against 57.4 mV at 53.1 ps, where the aggressor axis started (A1=1 A2=1 B1=0).
     - high
     - Glitch aggressor transitions run from the kit's first index value, 0.01 ns, to its fifth, 0.2823 ns, in kits/sky130hd.toml, and the start grid and the corners of every glitch track reach 10 ps.
     - tests/test_crosstalk.py::test_coupling_follows_the_net, the held-out gate of every crosstalk build, the playback points of the glitch tables
     - fixed
   * - X6
     - the coupling range stops where the model misses
     - a21oi_1 B1 to Y missed by 1.86 to 2.73 times the bound at 1.2 fF and 7.5 at 1.8 fF, and its tables stopped at 1 fF, while the pending row named the skew break as the cause.
     - high
     - Coupling runs from 0.1 fF to 1.5 times the net's own ground capacitance for every victim, as a rule of the net in the kit description. Each table that misses is left out by its key with its measured error.
     - tests/test_crosstalk.py::test_coupling_follows_the_net, the per-table gate of ``brisk-victim xtalk`` over the whole domain and the rows it names in signoff/pending
     - fixed; the tables that miss stand in signoff/pending
   * - X7
     - the glitch gate cannot fail on half of the a21oi_1 glitch tracks
     - On 8 of 16 tracks the largest peak in the old domain was 19.6 to 30.3 mV, so an all-zero table passed the held-out gate, and width took no part in stopping.
     - high
     - Every figure with a bound takes part in the stop rule (glitch peak and glitch width on a glitch track), and the wider domain gives those tracks peaks of up to several hundred millivolts.
     - tests/test_crosstalk.py::test_glitch_tracks_stop_on_peak_and_width, the stop reasons of the crosstalk report
     - fixed
   * - X8
     - playback points that cannot disagree with the table
     - The last-skew-interval point lay where delta delay is 0.000 ps on all four clkinv_8 long-net tracks at 20 fF, and the grid point sat on a grid node, so two of four points per table tested interpolation.
     - medium
     - Points are chosen per table: the steepest interval, the last interval of each axis that changes by more than the bound, both sides of a cliff and the held-out location with the largest model error; a point on a grid node or in a flat cell is dropped.
     - tests/test_playback_points.py::test_grid_nodes_and_flat_cells_are_not_chosen, tests/test_playback_points.py::test_last_interval_past_the_bound_along_each_axis, tests/test_playback_points.py::test_points_of_a_cliff_read_their_own_side_outside_the_bracket, tests/test_playback_points.py::test_moving_cliff_searched_on_two_rows_puts_its_points_on_the_side_they_read
     - fixed
   * - X9
     - a track short of held-out runs passes
     - ``crosstalk.judge`` flagged a missing held-out run only when it failed or the track had none.
     - high
     - Each table is judged against the count of held-out points its track drew.
     - tests/test_crosstalk.py::test_gate_fails_a_track_one_held_out_run_short
     - fixed
   * - X10
     - the coupling fault dominates CI
     - Its rebuild took 813 s of the 842 s signoff step on two cores.
     - medium
     - Measured where the time goes: every coupled run of clkinv_8 changes under the patch, and at 1000 times the coupling each run took the 5000-step cap, 7.1 CPU s against 1.5 s in the clean study (CI budget document). The fault now scales the coupling by 2, as a Miller factor applied to a capacitor whose aggressor the transient already switches, which differs from the architecture's table of faults: a smaller error is harder to catch and costs no more per run than the clean study. Both crosstalk faults are planted on clkinv_8, the victim that CI builds, so each rebuild finds the cell's other runs in the cache (X11). The fault as named stands beside it since N1, in the sign-off of every victim.
     - signoff faults check in the two-core clean-clone CI run of commit efc04a6: coupling_x2 caught by spec delta_delay_clkinv_8 at 9.16 times the bound, glitch_polarity by spec glitch_peak_clkinv_8 at 569.16 mV, both rebuilds in 610 s (at commit 21107dc, before the change of method, 4.95 times and 751.5 mV in 449 s)
     - fixed
   * - XD1
     - skew features assume one victim transition and no coupling
     - One anchor per track and a line in coupling through it fitted another variable once the quiet victim moved with coupling, and at 6 to 21 fF the victim's edge moves past the window's late end.
     - high
     - Quiet timing comes from each run's own quiet copy when training and from four anchors read linearly in coupling when reading, and the late end is checked with counted runs at the largest coupling and extended until the delta delay there is below 2 ps.
     - tests/test_crosstalk.py::test_gate_fails_an_open_window_and_an_unconverged_grid (an open window fails its table), held-out points inside both window ends at the largest coupling in every build
     - fixed
   * - XD3
     - leaving a figure out makes CI fail
     - A row per cell and figure dropped every table of that figure, the bench printed no value, and the spec row could not be excused.
     - high
     - Tables are left out by their key, the bench skips the points of a listed table and says so, and each spec row holds the worst error over the written tables.
     - tests/test_crosstalk.py::test_pending_rows_leave_out_a_table, tests/test_playback.py::test_listed_table_is_skipped_and_the_rest_judged
     - fixed
   * - XD4
     - the skew break is rarely found and placed coarsely
     - Deviation sampling never flagged an unsampled jump of 97 ps, and between the true and the located boundary a reading was off by the jump.
     - high
     - A scan at the largest coupling finds the cliff, every row is bisected on the side label to a fixed width, each side has its own model and grid, and readers never interpolate across the bracket (K1, K4).
     - tests/test_cliff.py (search, rows between rows, nose, sides and reading off the grid in both axes, in the last interval and inside the bracket), tests/test_playback.py::test_cliff_is_read_on_the_point_side, held-out points on both sides of every cliff
     - built; tables with a cliff that miss stand in signoff/pending (release1:crosstalk:skew-break)
   * - XD5
     - the budget breaks once all victims exist, and partial fault builds catch for the wrong reason
     - About 3000 s of crosstalk on two cores for seven victims; a fault build limited to some tracks writes a CSV without the others and the bench fails on the absent rows.
     - medium
     - The arithmetic of runs and two-core time stands in the CI budget document before widening, and each crosstalk fault rebuilds the whole study of its cell from the cache.
     - the CI budget document, signoff faults check with each fault caught by a value in its spec row
     - fixed
   * - X11
     - fault builds ran without the cache
     - Each cache key held the rendered deck, whose include lines name the prepared cell file by the build folder's absolute path, so signoff's copy of the project under another folder missed every entry and rebuilt the whole study of the cell, unpatched decks included.
     - medium
     - The key takes the build folder's path out of the deck and the include names; every included file still enters by its content.
     - tests/test_cache.py::test_key_holds_no_build_folder_but_the_content_of_its_files
     - fixed
   * - X12
     - delta delay fitted in seconds misses where it is small
     - Over the wider domain a21oi_1's delta delays reach -590 and +945 ps, and the model in seconds put its error where the bound is 2 ps: B1 to Y (A1=0 A2=1, input falling, same direction, long net) read -20.7 ps against -2.8 ps at 17.5 fF, 8.9 times the bound, and the same-direction tables without a break missed by 1.2 to 8.9 times.
     - high
     - Delta delay is fitted as asinh(delta / 40 ps), linear where the 2 ps floor rules and logarithmic where 5 % rules. On the same runs 7 of those 10 tables fell within their bound (Method, section Crosstalk, Features and models).
     - scratch builds b1 and b2 of this change, which differed only in the transform, and the held-out gate of every build
     - fixed for those 7; the rest stand in signoff/pending by their keys
   * - X13
     - plain-skew grids of the long net do not converge
     - The a21oi_1 victim's edge, and with it the kinks of delta delay against skew, moves by about 1 ns over the coupling range of the long net, so a grid in plain skew must follow it row by row; at 41 points per axis 20 a21oi_1 tables reached the limit, and at 81 points 17 still do.
     - medium
     - Skew is taken from the quiet victim's 50 % point at the measured node at each coupling, read between the anchors, and every row of a delta-delay table carries that quiet delay, which the playback bench adds when it places the aggressor. The ends of the overlap then lie at the same skew on every row.
     - tests/test_crosstalk.py::test_deck_skew_taken_from_the_quiet_victim, tests/test_crosstalk.py::test_rows_carry_the_quiet_delay_of_their_coupling, tests/test_playback.py::test_aggressor_placed_by_the_quiet_delay, tests/test_playback.py::test_quiet_delay_read_between_rows_by_hand; the per-table gate of ``brisk-victim xtalk`` in scratch build b12 of commit 9b55a6e, where 28 of the 29 a21oi_1 tables without a break converged in 75 to 2,200 points and the other reached the limit on a steep fall (X20)
     - fixed for tables without a break; X14 and X20 stay open
   * - X14
     - the side grids of a break reach the point limit
     - Every a21oi_1 table with a break reached 81 points on an axis (scratch builds b6, b7 and b12), because refinement followed the bracket's line, which crossed the plain skew axis as the break moved with coupling.
     - medium
     - Each side's skew axis is measured from its own end of the cliff's bracket, so the cliff lies at 0 on every row. The tables still reach the limit: all 11 a21oi_1 tables with a cliff and all 5 mux2_2 ones did so in scratch builds n1 and n2 of commit b35c2fb, with side models that read spikes between their own runs (a21oi_1 A2 to Y, A1=1 B1=0, input falling, opposite, short net: the after side at 0.21 fF reads 3 to 12 ps in place of about 3 ps, and the kernel of that model holds every feature but one at its largest length scale).
     - the per-table gate of ``brisk-victim xtalk``, the rows of signoff/pending
     - open (release1:crosstalk:skew-break)
   * - X15
     - the break search takes a steep slope for a break
     - A jump is called a break when the step left after the last halving exceeds the bound, and a smooth slope steeper than the bound over the final interval passes that test: on a21oi_1 A1 to Y (input rising, opposite, long net) the rows at 8.61 to 16.8 fF carry brackets across which the delta delay moves by 0.1 to 5.5 ps (at 12 fF 20.2 ps on both sides of a bracket 0.00 ps wide), while the victim is pushed back across 50 % only at 18.8 and 21 fF. Such rows split the track's points between the two side models where the delta delay is smooth.
     - high
     - A break must also keep more than 0.75 of its step through the last halving, where a slope's step halves; the search bisects a step across which the count of crossings changes before a wider one that keeps it, and a row between two break rows that finds no break is dropped. On the runs of the CI build of commit dd8453f the ratio at the last halving was 1.00 on all 33 rows with a change of crossings and 0.50 to 0.56 on the 49 without, and 22 of those 49 had been kept by the rows between break rows without any test.
     - the tests of this rule were removed with it when the side label replaced the count of crossings (K1); scratch build b12, where all 41 break rows on 7 tracks cross 50 % three times before the bracket and once after it, and no short-net track has a break
     - superseded by K1
   * - X16
     - one delta-delay model per cell misreads tracks between their own runs
     - With the skew of X13, one model over a21oi_1's 40 delta-delay tracks took its length scales from the steepest (the breaks of the long net), and 38 tracks missed at a held-out point: B1 to Y (A1=1 A2=0, input rising, same direction, long net) read -345 ps at 21 fF between its own runs of -77 and -67 ps, against -73.6 ps simulated (scratch build b9, replayed from its cache). Noise floors of 1e-6 and 1e-4 and training a repeated run once left 32 to 38 tracks missing.
     - high
     - Delta delay has a model per track and side of its break, fitted on that track's own runs with its constant features dropped, and its kernel is optimised again whenever its points have grown by half. Refitted per track on the runs of b9, 18 tracks missed; with six candidates a round up to 80 runs (at 36 runs no track had met the stop rule), 12 tables miss, every one with a break or a steep fall (X20, X21).
     - tests/test_crosstalk.py::test_delta_models_per_track_and_glitch_models_per_cell, tests/test_crosstalk.py::test_track_model_trains_on_its_own_track_and_a_repeated_run_once; the per-table gate in scratch build b12 of commit 9b55a6e (28 of 40 a21oi_1 delta-delay tables and all 8 of clkinv_8 written)
     - fixed
   * - X17
     - a break found on one row only is read as none
     - The reading took the before grid wherever either coupling row around a query had no bracket, so a break found at the largest coupling alone was never read: a21oi_1 B1 to Y (A1=0 A2=0, input falling, opposite, short net) read 18.8 ps at 6 fF past its break against 0.0 ps simulated (CI build of commit dd8453f, found by replaying the study from the cache of that build).
     - high
     - Where only one of the two rows has a bracket, the break vanishes between them and that row's bracket stands over the interval; the after grid repeats the before grid on the row without one, so the reading goes over smoothly. The study, the schema and the playback bench read the same way.
     - removed with the rule, because every row of a table with a cliff now carries its bracket (N4); tests/test_cliff.py::test_a_cliff_table_read_by_hand
     - superseded by N4
   * - X18
     - the whole crosstalk study does not fit CI on two cores
     - At commit 0e0b5cc ``make test`` took 2275 s on two cores before sign-off and the coupling fault's rebuild more than 3700 s more; a21oi_1 alone took 1820 s of crosstalk by the arithmetic of its runs.
     - medium
     - CI builds the whole timing library and the crosstalk of the kit's fixed sample of victims (clkinv_8, ``sample`` in the kit description) and signs them off under signoff/sky130hd-sample.toml, with both crosstalk faults planted on that victim; ``make test-whole`` builds and signs off every victim by command. The hand checks of crosstalk run on clkinv_8 in CI and on a21oi_1 in the whole build.
     - the CI budget document (two-core clean-clone CI runs); tests/test_faults.py::test_sample_faults_rebuild_only_victims_that_ci_built, tests/test_crosstalk.py::test_sample_of_victims
     - fixed
   * - X19
     - a corner of the domain trains twice
     - The scan at the largest coupling takes both ends of the window, which are also corners of the start set, so 80 of a21oi_1's delta-delay runs stood twice in the training data of one model (CI build of commit dd8453f).
     - low
     - A run repeated at the same coupling and skew trains once.
     - tests/test_crosstalk.py::test_track_model_trains_on_its_own_track_and_a_repeated_run_once
     - fixed
   * - X20
     - steep falls on the short net reach the point limit
     - With input falling and an opposite aggressor on the short net, a21oi_1's delta delay falls steeply against skew with no push-back across 50 % (from 194 to 17 ps within 11 ps of skew at 6 fF in the CI build of commit dd8453f), and four such tables reached the limit of 81 skews (scratch build b12).
     - medium
     - Such a fall is a cliff by the side label (K1) and is searched on every row (N3). Of the four tables one is written (B1 to Y, A1=0 A2=0, where the step stays within the bound and the track has no cliff) and three still miss at 8.44 to 94.44 times the bound (scratch build n1 of commit b35c2fb).
     - the per-table gate of ``brisk-victim xtalk``, the rows of signoff/pending
     - open (signoff/pending)
   * - X21
     - the vanishing of a break is bisected only once
     - Below its lowest break row a track had no break, and the coupling at which the break vanished was halved once, so every one of the 7 a21oi_1 tables with a break had its worst held-out point between its lowest break row and the coupling below it (B1 to Y, A1=0 A2=1, input falling, opposite: 223.0 ps against 0.0 ps at 8.611 fF, below the lowest break row at 8.614 fF; scratch build b12).
     - high
     - No row lacks a cliff any more: the cliff is found on every row, the jump ends at the nose, which is halved 4 times in coupling, and below it the cliff is a smooth fall read the same way (N2). The tables with a cliff still miss, but at points away from the nose (X14).
     - tests/test_cliff.py::test_a_region_on_the_top_row_alone_has_its_nose_below_it, held-out points just above and below the nose; scratch build n1 of commit b35c2fb, where the nose lies at 6.89 fF (free at 6.17 fF) on the four long-net tracks with the input falling and A1 or A2 switching or B1 with A1=0 A2=1 or A1=1 A2=0, at 8.61 fF on B1 with A1=0 A2=0 and at 18.8 fF on the two with the input rising
     - fixed
   * - L1
     - the arcs of a cell of several stages share one feature vector
     - The output stage of mux2_2 is the same inverter for every arc, so A0 to X and A1 to X, each with both side states, gave one vector with the output-stage features alone. Every mux2_2 track reached its run limit with leave-one-out errors of 3.0 to 11.8 times the bound, and grid refinement of A0 to X cell_rise hit its point limit, which stopped the build.
     - high
     - The driver group gains the first stage (the one whose gate is the related pin): the W/L of its final and holding paths and the diffusion attached to its output net, which the side state changes (Method, Stage features). 10 of the 12 mux2_2 tracks then stopped by the stop rule.
     - tests/test_switch.py::test_features_mux_first_stage (hand values of the first stage of mux2_2 under both side states), tests/test_switch.py::test_features_clkinv
     - fixed
   * - L2
     - tracks of fa_1 that the device features cannot tell apart
     - With the first-stage features, 10 sets of fa_1 tracks still shared a vector (A to COUT with B=0 CIN=1 and with B=1 CIN=0, and B to COUT with A=0 CIN=1, are one), so all 36 tracks reached the run limit with leave-one-out errors of 1.1 to 7.8 times the bound, and refinement of A to SUM cell_fall hit its point limit.
     - high
     - Every input's level before the event and a flag on the input that switches join the logic group, and the glitch models take the input levels of their quiet state. 29 of the 36 fa_1 tracks then stopped by the stop rule (scratch build b2).
     - tests/test_features.py::test_vector_matches_names, the study's stop table in the sky130hd tt report
     - fixed
   * - L3
     - a written table beyond its bound at a grid point that its held-out gate passed
     - ``signoff run`` failed sky130_fd_sc_hd__fa_1 CIN to SUM fall_transition at 0.6507 ns and 0.5 fF, 45.03 ps against 42.8 ps (5.2 %, bound 2.14 ps), where the gate's worst held-out point of that group was at 0.52 of its bound (scratch build b3). A simulation of every kit grid point of the lightest-load row of fa_1 (252 runs) found that one point beyond the bound and 7 beyond half of it.
     - high
     - The transition of a cell of several stages bends where the input transition passes its first stage's time constant, which does not move with the load, and a feature of the input transition over that time constant was added. On the same 252 points the worst is then at 0.80 of the bound and 4 are beyond half of it (scratch build b5, the same cache). The held-out locations were not changed, so the gate still does not look at the grid points of that row.
     - the signoff arcs check in CI, the lightest-load row comparison in the Method document (Stage features)
     - fixed
   * - L4
     - the pin capacitance of mux2_2 A0 is never measured
     - With trapezoidal integration the pin current of mux2_2 A0 (A1=0 S=0) is still 3.34 nA at the end of a 16 ns hold, so the deck's settle check refuses it after every doubling and the characterisation stops. With gear integration it is 0.17 pA, and the charge agrees within 0.02 % either way.
     - medium
     - The pin deck sets ``.option method=gear``. The settle check is unchanged.
     - the pin capacitances of the six cells in every build, compared within a factor of 1.35 by the signoff arcs check
     - fixed
   * - L5
     - ABC picks few of the library's cells
     - On the library of scratch build b3 and on that of the CI run of commit 05e9260, ABC maps designs/adder4_mux.v onto nand2_1, clkinv_8 and a21oi_1 only, so the mapping does not reach mux2_2, fa_1 or buf_1. fa_1 is left out by ABC's default script as a cell of two outputs.
     - low
     - None. The mapping check asks for no unmapped cell and no warning, which holds, and the cells ABC leaves out are judged by signoff's arcs check.
     - ``brisk-victim map`` in the built checks
     - open
   * - L6
     - the coupled and quiet copies of a victim of two outputs are joined
     - The coupled deck connected every port of each victim copy that was neither the measured output nor the output node by the port's own name, so the SUM outputs of the coupled and the quiet copy of fa_1 on a COUT track were one node, and the quiet copy felt the coupled one's disturbance. Cells of one output render as before.
     - high
     - Every output but the measured one is left open on a node of its own in both decks. The 3997 fa_1 runs of scratch build xf were made with the joined node and are not used.
     - tests/test_crosstalk.py::test_coupled_copies_of_a_two_output_cell_share_only_inputs_and_supplies
     - fixed
   * - L7
     - the crosstalk study of fa_1 does not fit any budget
     - A coupled deck of fa_1 holds eight copies of the cell, and its runs took 3.9 CPU s each (scratch build xf, 3997 runs on four jobs in 65 minutes), against 0.89 CPU s for mux2_2 and 0.67 for a21oi_1. At about 17,900 runs the study would take about 19 CPU hours. The playback bench also refuses a victim with a second output, which it does not drive.
     - medium
     - The playback bench plays back a victim of two outputs (L10), and a coupled run stops six measured time constants after the last edge (L9), which took fa_1's runs to 2.08 CPU s each. The study of fa_1 then made 20,286 runs in 55,493 CPU s and 3 hours 31 minutes on six jobs (scratch build f1 of commit 3d5b652), so fa_1 is a victim of the whole build, built by command, and its 28 tables that miss stand in signoff/pending.
     - the CI budget document (The four sky130 victims), the spec rows of fa_1 in signoff/sky130hd.toml
     - fixed
   * - L8
     - delta-delay tables that pass their held-out gate miss at playback
     - With the playback points chosen afresh from scratch build whole (the tables of clkinv_8, a21oi_1 and mux2_2 at the code of commit 05e9260), the bench found five delta-delay tables beyond the bound that their held-out gates had passed: mux2_2 S to X (A0=1 A1=0, input falling, opposite, long net) at 1.67 times the bound (116.4 ps against 107.4 ps at 19.9 fF), where its gate's worst was 0.99, and four a21oi_1 B1 to Y tables at 1.04 to 1.91 times, at their steepest or last coupling intervals. The points chosen from scratch build b12 had not landed there.
     - high
     - None in this change. Each table is left out by its key with a row that names the miss at playback, and the bench judges the written tables only. The held-out gate has no point on the steepest intervals that the playback points take.
     - the spec rows of ``signoff run signoff/sky130hd.toml``, the rows of signoff/pending
     - open (signoff/pending)
   * - L9
     - coupled runs spend most of their steps after both victims have settled
     - The stop time of a coupled deck rests on the kit's square resistance, a deliberately high guess. On fa_1 it lay 3 to 5 times beyond the quiet victim's 95 % point at the largest coupling (5.12 ns against 1.12 ns on A to COUT rising, long net), and with eight copies of the cell in each deck those steps are what the study's CPU seconds are made of.
     - low
     - Every coupled run but an anchor run stops at most six time constants of the quiet victim's own edge after the latest of the two ramps' ends and its 95 % point, the time constant taken from the anchors' 5 to 95 % span at the run's coupling over ln 19. The step is still set from the coarse time scale, so a run that settles gives the crossings it gave before. Probe runs of 431 points on fa_1, a21oi_1 and clkinv_8 at both stops settled at the shorter stop with the same last crossing to six digits, and the clkinv_8 study of scratch build f1 made the same 834 runs with the same worst errors (0.59, 0.34, 0.48) as scratch build tw2 of commit a302891.
     - tests/test_crosstalk.py::test_coupled_stop_from_the_measured_quiet_edge, ::test_coupled_stop_never_passes_the_coarse_stop, ::test_garbled_quiet_edge_is_refused, ::test_points_carry_the_quiet_edge_of_their_coupling, ::test_measured_stop_gives_the_coarse_stop_crossings (a second simulation at the coarse stop)
     - fixed
   * - L10
     - the playback bench cannot play back a victim of two outputs
     - The bench's victim copies raised "neither driven nor held" on fa_1's second output, and its receivers tied every port but the receiver pin and the measured output to ground, which would have shorted a receiver's other output.
     - medium
     - The inputs of a cell are the pins that the table row names. Every other signal port of a victim copy or a receiver is an output and is left open on a node of that copy's own. A receiver pin that is not one of those inputs is refused, and so is a row that leaves out one of the inputs that the cell's tables name, which would otherwise be left open as if it were an output. Decks of one-output cells render exactly as before, compared with their committed text.
     - tests/test_playback.py::test_decks_of_one_output_cells_are_unchanged, ::test_other_output_of_a_two_output_cell_is_open_in_the_delta_deck, ::test_other_output_of_a_two_output_cell_is_open_in_the_glitch_deck, ::test_two_output_row_naming_a_pin_the_cell_lacks_fails, ::test_receiver_pin_outside_the_row_inputs_fails, ::test_row_that_leaves_out_an_input_fails
     - fixed
   * - L11
     - a glitch playback point matches the glitch track of the other output
     - The study matched a committed glitch point to a track by kind, side state and net, not by output, so on fa_1 a SUM point would also have matched the COUT track of the same state and net. The study would then refuse a training run there as a playback point's, or drop that node from the other output's judged nodes.
     - medium
     - A glitch point matches only the track of its own output.
     - tests/test_crosstalk.py::test_glitch_point_matches_only_its_own_output (both orders)
     - fixed
   * - N1
     - the coupling fault of the architecture's table is not built and not listed
     - tests/faults/coupling_x2.patch scaled the coupling by 2 in place of 1000, because at 1000 every coupled run of clkinv_8 took the 5000-step cap at 7.1 CPU s and the rebuild more than 3700 s on two cores, and signoff/pending had no row for the fault as named.
     - medium
     - tests/faults/coupling_x1000.patch renders every coupling capacitor of the coupled deck at 1000 times its value, with coupling_x2 kept beside it as a variant. The coupled deck takes its step from the circuit's constant (a 53rd of it) where settling at its ramps' step would take more than 5000 steps, so a coupling 1000 times too large gives a valid run that ends with wrong numbers. The rebuild does not fit CI's budget, so the fault is built and judged in signoff/sky130hd.toml. The glitch deck keeps its ramps' step, because its peak falls within the aggressor's ramp and its clean decks at the fastest aggressors already reach the cap.
     - tests/test_crosstalk.py::test_coupled_step_on_the_constant_just_past_the_step_cap, tests/test_crosstalk.py::test_coupled_step_takes_the_shorter_ramp_in_either_order, tests/test_crosstalk.py::test_clean_coupled_decks_are_stepped_on_their_ramps (every victim's drivers on both nets over the kit's coupling range against the ramps' step), tests/test_faults.py; a replay of the clean studies of clkinv_8, a21oi_1 and mux2_2 of a build at commit ecabd90 from their cache, which rendered each of its 9787 coupled and 1500 glitch decks as the code before did (first runs only, because a replay from the cache runs nothing again with a longer stop), ran no ngspice and wrote the same tables; the fault's rebuild at commit 020d938 with that build's cache on two cores (992 runs, 2085 CPU s, 1123 s, CI budget document); the playback bench by ``signoff sim`` on the faulted tables, delta_delay_clkinv_8 at 11811.4 times the bound against 0.48 on the clean tables; signoff's faults check in the ``make test-whole`` of commit 92a83ca (scratch build tw), which caught it by spec delta_delay_clkinv_8 at 7665.47 times the bound.
     - built
   * - N2
     - a row is declared free of the three-crossing region because its scan stepped over it
     - a21oi_1 B1 to Y (A1=0 A2=1, input falling, opposite, long net): a held-out point at 8.611 fF and 405.7 ps, just below the lowest break row at 8.614 fF, simulated 0.0 ps where the model before the break read 223.0 ps; the search of a lower row scanned 5 skews.
     - high
     - The region's late edge is the cliff, which is bisected on every row, so a row has the region exactly where its last run before the cliff crossed more than once, and no scan decides it. Where the region ends between two rows the nose is halved 4 times in coupling, each step a row search and the region's early edge; a region on the lowest row has its nose below the couplings, and a row search whose widenings run out fails the table. In scratch build n1 of commit b35c2fb that track's cliff at 8.614 fF lies at 184.5 to 187.6 ps, so the point at 405.7 ps is read after it; its table still misses, at a judged node at 2.61 fF before the cliff (15.87 times the bound, X14).
     - tests/test_cliff.py::test_a_region_on_the_top_row_alone_has_its_nose_below_it, tests/test_cliff.py::test_a_region_reaching_the_lowest_row_has_its_nose_below_the_couplings, tests/test_cliff.py::test_the_early_edge_of_the_region_is_halved, tests/test_cliff.py::test_a_spent_count_of_widenings_lists_the_table; held-out points just above and just below the nose
     - built; the table stays listed (release1:crosstalk:skew-break)
   * - N3
     - a cliff without a second crossing drives the grid to its point limit
     - mux2_2 A0 to X (A1=1 S=0, input rising, opposite, long net): 62.8 ps read against 15.4 ps simulated at 3.37 fF and -7.6 ps, and no run crossed twice; 4 a21oi_1 short-net tables reached the point limit on a steep fall.
     - high
     - The cliff is found on every row by the side label whether or not the victim crosses again, and each side's skew is measured from it. In scratch builds n1 and n2 of commit b35c2fb the mux2_2 track has its cliff on 5 rows and none of mux2_2's runs crossed more than once, but its table still reaches the point limit and misses at a judged node by 8.83 times the bound, and the side models read spikes between their runs (X14). Of the five mux2_2 long-net tables, A1 to X (A0=0 S=1) is written and four stay listed; of the four a21oi_1 short-net tables one is written.
     - tests/test_cliff.py::test_a_smooth_fall_has_its_cliff_on_every_row_and_no_nose; the per-table gate of ``brisk-victim xtalk``, the rows of signoff/pending
     - open (release1:crosstalk:skew-break)
   * - N4
     - the playback-point chooser and the reader disagree on the side of a break
     - The chooser's on_side treated a row pair with one bracket as no break: a point at 1.414 fF and 150 ps chosen on the before grid (72.07 ps) was read by the bench on the after grid (56.39 ps), and a point at -39 ps was chosen although the bench refused it inside the bracket.
     - high
     - Every row of a table with a cliff carries its bracket, and one function (``cliff.reading``) decides a point's side and value for the study, its held-out gate and node judge, the chooser, the bench and the hand checks. The chooser writes a point at its skew from the quiet victim and keeps it only where that function reads it on its own side.
     - tests/test_playback_points.py::test_moving_cliff_searched_on_two_rows_puts_its_points_on_the_side_they_read, tests/test_playback_points.py::test_points_of_a_cliff_read_their_own_side_outside_the_bracket, tests/test_cliff.py::test_a_cliff_table_reads_the_same_from_its_file
     - fixed
   * - N5
     - a table left out for a miss at playback can never be shown to pass
     - A row whose reason starts with "misses at playback" was accepted on its prefix, the writer dropped the table, the bench skipped its points and ``brisk-victim pending`` ignored crosstalk rows, so a table at 0.10 of its bound kept its row.
     - high
     - A left-out table is written to CELL.left-out.csv beside the victim's tables. The bench plays back the points of a table left out for a miss at playback from that file, prints its worst on a line that no spec row reads and writes it to left-out.csv in its sign-off folder. ``brisk-victim pending --signoff`` fails once such a table is within its bound, once a table left out for a gate miss passes its gate, and on a figure or verdict that is missing or garbled. ``brisk-victim playback-points`` also chooses points on the tables left out for a miss at playback. On scratch build w1 three rows came off this way: the clkinv_8 glitch-peak table of N8 at 0.17 of its bound and two a21oi_1 B1 to Y tables at 0.03 and 0.69.
     - tests/test_pending.py (a row at 0.10 and at 1.0 fails and at 1.01 and 1.2 passes, for a playback row and a gate row; garbled and missing figures and verdicts fail), tests/test_playback.py (a left-out table played back from its own file and kept out of the spec figures), tests/test_crosstalk.py::test_left_out_tables_are_written_to_their_own_file, tests/test_crosstalk.py::test_playback_points_take_tables_left_out_for_a_playback_miss, the pending step of ``make test-whole``
     - fixed
   * - N6
     - a record misstates a cause
     - The README and the Method document said that all five mux2_2 long-net tables that miss reach the point limit, and the row of S to X (A0=0 A1=1) named only a held-out miss of 2.72 times the bound.
     - low
     - Every crosstalk row of signoff/pending was written again from the verdicts of scratch build w1, each with its own worst figure, where it lies (held-out point or judged node) and whether its grid reached the point limit, and the README and the Method document give each table's own cause.
     - reading of signoff/pending against the verdicts of scratch build w1
     - fixed
   * - N7
     - a written delta-delay table misses at its own grid nodes
     - a21oi_1 A2 to Y (A1=1 B1=0, input falling, same direction, long net): -76.47 ps written against -85.85 ps simulated at 2.798 fF and -191.47 ps of skew (2.19 times the bound), and 10 more of the 14 nodes and midpoints played back there at 1.24 to 2.16 times, by the project's bench on scratch build w0 of commit ecabd90, where the table's held-out gate had passed.
     - high
     - The table is left out by a row with the bench's figures. The node judge (Method, Node judge) judges every written table at nodes of its own, but it takes no node where a committed playback point lies, and none of the nodes it took on this table lies in that region. The track ended at its run limit with leave-one-out errors up to 2.61 times the bound. A node nearest the track's worst leave-one-out run was tried and dropped, because it passed at 0.594 fF and the table did not change (scratch build w1).
     - committed playback points at the review's nodes and midpoints (place review node and review midpoint), the row of signoff/pending
     - open (signoff/pending)
   * - N8
     - a glitch-peak table misses at the fastest aggressor
     - clkinv_8 Y quiet 0 (A=1), long net: 105.37 mV written against 66.53 mV simulated at 3.533 fF and 10 ps, by the project's bench on scratch build w0 of commit ecabd90, where its held-out gate had passed at 0.15 of the bound.
     - high
     - Glitch peak is fitted through asinh(peak / 30 mV) in place of volts, because a glitch grows about in proportion to the coupling, which a kernel in log coupling followed poorly in volts. The table then reads 70.61 mV there, and its worst over the 9 committed points is 5.0 mV (0.17 of the bound), so its row came off. The node judge, run before the transform on a list without the review's points, took that node itself and trained on it.
     - committed playback points at the review's nodes and midpoints, tests/test_crosstalk.py::test_glitch_peak_target_round_trip, spec glitch_peak_clkinv_8 in CI
     - fixed
   * - K1
     - counting crossings does not split the runs at a smooth cliff
     - None of mux2_2's 24 opposite-aggressor tracks nor a21oi_1's 10 short-net opposite tracks had a run with more than one crossing, yet 10 of the 22 left-out tables fall on such a cliff, and a split by count finds nothing to bisect.
     - high
     - Each run is labelled by whether the coupled victim's last 50 % crossing comes after the aggressor's 50 % point (``cliff.run_side``), each side of a track is fitted only on its own runs, and the label is bisected on every row to a 64th of the scan's step. A track whose label changes with no step beyond the bound on any start row has no cliff (all four of clkinv_8's). The count of crossings is kept as a check: in scratch builds n1 and n2 of commit b35c2fb no run after the cliff crossed more than once.
     - tests/test_cliff.py::test_a_jump_and_a_smooth_fall_share_the_label, tests/test_cliff.py::test_a_smooth_fall_has_its_cliff_on_every_row_and_no_nose, tests/test_cliff.py::test_a_step_within_its_bound_on_every_row_is_no_cliff; the crossing check of the crosstalk report
     - built; the ten tables are written or listed with their measured errors (release1:crosstalk:skew-break)
   * - K2
     - near the nose a scan either steps over the region or never ends
     - The region narrows toward the nose, so a step no wider than the row above still steps over it, and a safe step costs 1.4 ns over the step per probe (117 runs at 12 ps).
     - medium
     - The late edge of the region is the cliff, followed by its own row searches, and the early edge is bracketed before it and halved to the same width on every row with the region; the nose is where the region ends, halved 4 times in coupling. A row search or an early edge whose widenings run out fails the table.
     - tests/test_cliff.py::test_the_early_edge_of_the_region_is_halved, tests/test_cliff.py::test_a_spent_count_of_widenings_lists_the_table, held-out points just above and just below the nose
     - fixed
   * - K3
     - where a settled victim's own glitch crosses 50 % there is no cliff and the window never closes
     - The a21oi_1 long-net glitch table at 21 fF reads -0.939 V at 10 ps and about -0.916 V at 0.023 ns against 0.9 V (read, not simulated), and the coupling fault at 1000 times drives clkinv_8 there too.
     - medium
     - Per final state, net and aggressor transition of the opposite-aggressor tracks, a glitch run at the largest coupling, and where its peak reaches half the supply, 6 halvings of the coupling; the delta-delay table ends at the last run below and writes the coupling of the first run that crosses as the start of the functional-glitch region, which readers refuse. In the builds of this change no delta-delay track reached half the supply at its aggressor transition of 0.1225 ns. The fault at 1000 times scales the coupled deck's capacitors alone, so its glitch runs stay clean: in the sign-off of ``make test-whole`` of commit a302891 its rebuild left the windows of its four opposite-aggressor tracks open and all eight delta-delay tables at the point limit, took 1032 runs, 4100 CPU s and 1347 s, and was caught by spec delta_delay_clkinv_8 at 3.31e9 times the bound.
     - tests/test_cliff.py::test_the_functional_glitch_starts_where_a_run_crosses_half_the_supply, tests/test_cliff.py::test_a_glitch_just_short_of_half_the_supply_is_no_functional_glitch, tests/test_cliff.py::test_a_glitch_that_crosses_at_the_lowest_coupling_leaves_no_delta_delay, tests/test_cliff.py::test_a_failed_functional_glitch_run_fails_the_table, tests/test_cliff.py::test_a_query_outside_the_table_is_refused; the CI budget document for the rebuild of the fault
     - built
   * - K4
     - the judge and the reader decide a point's side by different rules
     - a21oi_1 B1 to Y (A1=1 A2=0, input falling, long net): the cliff read linearly between rows erred by 1.2 to 15 ps, 1.5 to 12.5 times the last halving, and a query at 19.9 fF read about 860 ps where the run gives 0 ps, while a point judged by its own run passed.
     - high
     - Every point is judged at the value ``cliff.reading`` returns, and a held-out or judged run that shows the other side than the table reads outside the bracket fails the table, as it is a side miss at the bench. A row is added where the cliff read linearly between two rows misses the searched one by more than its bracket, for 3 rounds, after which the table fails: in scratch build n1 of commit b35c2fb four long-net tracks still missed the line by 3.93 to 6.57 ps at 19.86 fF.
     - tests/test_cliff.py::test_a_row_is_added_where_the_linear_cliff_misses_the_searched_one, tests/test_cliff.py::test_a_spent_count_of_rounds_lists_the_table, tests/test_cliff.py::test_a_run_on_the_other_side_than_the_table_reads_fails_its_table, tests/test_cliff.py::test_judged_rows_name_a_side_miss, tests/test_playback.py::test_side_miss_is_counted_and_named, the spec rows delta_delay_side_misses of the sign-off configurations
     - fixed
   * - K5
     - a stale-row check with nothing to read
     - The writer left listed tables out of the only file the bench reads, CI plays back clkinv_8 alone, and every listed table was of a21oi_1 or mux2_2.
     - medium
     - The file of left-out tables (N5) is written by every crosstalk build. The check runs where the tables are built, in ``make test-whole`` against build/signoff/sky130hd, and ``make test`` prints the rows of the victims outside its sample as not checked by this sample.
     - tests/test_pending.py::test_sample_prints_the_rows_it_did_not_check_and_passes, tests/test_pending.py::test_sample_checks_its_own_victims, the pending step of ``make test`` and ``make test-whole``
     - fixed
   * - W1
     - refinement at a break row packs axis rows below the CSV's digits
     - Refinement of a21oi_1 A1 to Y (A2=1 B1=0, input rising, opposite, long net), which chases the step at its highest break row, left seven coupling rows between 20.99999 and 21 fF. Written with nine digits they read back as one row twice, so the file of left-out tables could not be read (scratch build w1).
     - medium
     - A table with a cliff drops an axis row within a millionth of the next. Such a table still reaches its point limit and stays listed.
     - tests/test_crosstalk.py::test_axis_rows_closer_than_the_csv_can_tell_are_merged
     - fixed
   * - W2
     - tables written where their model misses
     - a21oi_1 B1 to Y, same, long: -41.31 ps written, -32.68 ps simulated, 21 fF
     - high
     - row peaks and midpoints judged; a stop rule past the bound at a limit fails the table
     - review points; tests/test_crosstalk.py
     - fixed
   * - W3
     - tables flat across a row's crest
     - fa_1 B to SUM (A=1 CIN=0): 82.91 ps written, 88.88 simulated
     - high
     - crest nodes, midpoints and line judged and trained on past half the bound
     - review points; tests/test_crosstalk.py
     - fixed; two fa_1 tables listed
   * - D1
     - whole-path bound missed but listed only as not built
     - mapped adder timed by OpenSTA is pessimistic from a rising b[0] against transistor runs
     - high
     - path rows and the Method say so; no path bench yet
     - signoff/pending
     - open (release1:paths)
