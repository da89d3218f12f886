# Review findings

Each finding of the design review, and each case of the second review of the plan, is listed with the test or run that covers it, or with its row in signoff/pending where the part is not built yet.

## Design review

| id | finding | test or run | state |
|---|---|---|---|
| DR1 | ASAP7 cells are unreadable without flattening the PM_ networks | tests/test_switch.py::test_asap7_functions_match_liberty (INVx1, AOI22xp5, BUFx4 and NAND2xp5 from the .sp against the shipped Liberty); tests/test_netlist.py::test_prepare_asap7_keeps_parasitics (the kit's count of R and C in the prepared AOI22xp5); tests/test_netlist.py::test_prepared_asap7_runs_in_ngspice | reader built; the ASAP7 library is pending (release1:kit:asap7) |
| DR2 | negative and non-monotonic waveform times | tests/test_runner.py::test_negative_delay_point; tests/test_waveform.py::test_bump_before_the_edge_is_not_taken, test_delay_may_be_negative, test_levels_out_of_order_fail; tests/test_model.py::test_negative_first_time_round_trips | built |
| DR3 | delta delay as a difference of two predictions cannot hold 2 ps | coupled-stage deck and its own target | pending (release1:crosstalk:tables) |
| DR4 | crosstalk grids gain no points | tests/test_liberty.py::test_refine_one_axis, test_refine_both_axes, test_refine_just_past_the_margin, test_interpolate_worked_by_hand (timing grids); crosstalk grids | timing grids built; crosstalk pending (release1:crosstalk:tables) |
| DR5 | one Gaussian process per kit cannot be fitted in time or memory | one model per kit, corner, cell and target kind; tests/test_model.py::test_kernel_points_cap_draws_one_subset, test_save_and_load_predict_alike; fit times in docs/budget.md | built |
| DR6 | one prepared netlist for the whole kit invalidates the cache on any fault | tests/test_netlist.py::test_prepare_sky130 (one file per cell); tests/test_cache.py::test_key_changes_with_every_input | built; the fault rebuild time is pending with its fault (release1:fault:clkinv8-pulldown-length) |
| DR7 | the coupling x1000 fault ends in failed runs | tests/test_runner.py::test_an_unsettled_point_runs_again_with_a_longer_stop, test_a_point_that_never_settles_fails, test_unsettled_points_double_their_stop_alone | stop time and doubling built; the fault is pending (release1:fault:coupling-x1000) |
| DR8 | the mux2 rise and fall swap hides where the delays cross | the whole-edge swap patch | pending (release1:fault:mux2-rise-fall-swap) |
| DR9 | CI over budget once slow and fast corners are added | docs/budget.md | built for sky130 tt; other corners pending |
| DR10 | the first issue carried two issues' work | this release builds clkinv_8 and a21oi_1 with a lone load capacitor | built |
| M1 | ABC cannot map without a two-input NAND and a buffer | nand2_1 and buf_1 in the library, Yosys mapping | pending (release1:cell:sky130_fd_sc_hd__nand2_1, release1:cell:sky130_fd_sc_hd__buf_1, release1:mapping:yosys) |
| M2 | a process that dies in a batch fails points it did not cause | tests/test_runner.py::test_a_crash_in_a_batch_reruns_its_points_alone, test_an_unfinished_point_is_run_again_alone; tests/test_cache.py::test_incomplete_output_is_not_stored | built |
| M3 | net features of a lone capacitor must stay finite | tests/test_features.py::test_lone_capacitor_features_are_finite | built |
| M4 | delays use the last 50 % crossing | every level is measured with `rise=last` or `fall=last` (tests/test_decks.py::test_stage_deck_lines, tests/test_waveform.py::test_bump_before_the_edge_is_not_taken); delta delay | built for stage delays; delta delay pending (release1:crosstalk:tables) |

## Second review of the plan

| case | finding | state | test, run or row |
|---|---|---|---|
| C1 | delta delay jumps with skew where the aggressor stops pushing the victim back across 50 %, so a linearly read skew table cannot meet its bound near the jump | not built | the crosstalk tables must carry the break skew as a fitted quantity with a value on each side (docs/method.md, Crosstalk); release1:crosstalk:skew-break |
| C2 | crosstalk rows do not name the node at which delta delay and glitch are measured | not built | delta delay and glitch are defined at the receiver pin, which every row and the schema name, and the characterisation deck and the playback bench both measure there (docs/method.md, Crosstalk); release1:crosstalk:receiver-node |
| C3 | an arc that misses its bound at unseen points is still written | fixed | `brisk-victim liberty` fails unless the pending list leaves the group or cell out with its measured error; tests/test_gate.py |
| C4 | ramp and shaped inputs use different time origins | fixed | every stage time is measured from the input's 5 % point; tests/test_origin.py |
