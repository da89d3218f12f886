# Crosstalk tables

A crosstalk table gives one figure of a victim net against two axes, read by linear interpolation. Delta-delay tables run over coupling capacitance and aggressor skew, and glitch tables over coupling capacitance and aggressor transition, because a quiet victim has no input edge to take a skew from. Each victim cell has one CSV file, build/xtalk/KIT/CORNER/CELL.csv, with one header row and one row per table point, and xtalk-schema.json beside it describes every column. All values are in SI units (s, F, ohm, V). The tables that signoff/pending leaves out are written to CELL.left-out.csv beside it, in the same format, for the playback bench alone.

## Circuit

Every row describes the circuit it was simulated in, so a reader can build it again.

| part | description |
|---|---|
| victim | the cell, with its related pin driven by a ramp of `victim_transition` between the rails and its other inputs held at `side`; a glitch victim holds every input at `side`; any output but `output` is left open |
| ramp | a Liberty transition between the slew thresholds `slew_lower` and `slew_upper` (fractions of the swing), so the full swing lasts transition / (slew_upper - slew_lower) |
| net | N nodes from the driver's output (node 0) to the far end (node N-1); node k has `net_capacitance[k]` to ground, and `net_resistance[k-1]` joins nodes k-1 and k |
| receivers | one `receiver_cell` on each of nodes 1 to N-1, on `receiver_pin`, its other inputs tied to ground and every output open |
| coupling | a capacitor of `coupling_split[k]` times `coupling_capacitance` from node k to the aggressor; the shares add up to 1 |
| aggressor | an ideal ramp between the rails with transition `aggressor_transition` |
| measured node | the receiver pin on node `receiver_node` |

A delta-delay row simulates two identical victims, nets and receivers in one transient. One is coupled to the switching aggressor, and the other's coupling capacitors go to a source held at the aggressor's initial level. The aggressor falls where the victim's output rises and `direction` is `opposite`, and rises where it is `same`, and the other way round for a falling output.

A glitch row simulates one victim held quiet. A victim at `quiet_level` 0 is disturbed by a rising aggressor and its peak is positive, and a victim at 1 by a falling aggressor with a negative peak. The row gives the quiet level and not the aggressor's edge, so a reader can check the polarity for itself.

## Figures

| kind | unit | definition | axes |
|---|---|---|---|
| delta_delay | s | last crossing of half the supply in the direction of `output_edge` at the measured node of the coupled victim, less the same crossing of the victim beside the quiet aggressor; positive when the aggressor slows the victim | coupling_capacitance, skew |
| glitch_peak | V | largest excursion of the measured node from its quiet level, signed | coupling_capacitance, aggressor_transition |
| glitch_width | s | time the excursion stays beyond half of the peak | coupling_capacitance, aggressor_transition |

Skew is the aggressor's 50 % point less the quiet victim's 50 % point at the measured node, at the row's coupling. The quiet victim is the copy beside the quiet aggressor, whose coupling capacitors load its net as capacitors to ground, so its 50 % point is where a timing analysis with grounded coupling places the victim's arrival. `quiet_delay` gives that point after the victim input's 50 % point, so the aggressor's 50 % point lies `quiet_delay` + `skew` after the victim input's. Taken this way, the ends of the aggressor's overlap with the victim's edge lie at about the same skew at every coupling, where a skew from the victim input moves with the victim's delay (on a21oi_1's long net by about 1 ns over the coupling range).

## Columns

| column | delta_delay | glitch_peak, glitch_width |
|---|---|---|
| kit, corner, cell, kind | key | key |
| related_pin, sense | key | empty |
| output | key | key |
| side | key: the held inputs as `PIN=0 PIN=1` in pin order, `-` for none | key: every input, as `PIN=0 PIN=1` |
| input_edge, output_edge | key: `rise` or `fall` | empty |
| quiet_level | empty | key: 0 or 1 |
| direction | key: `opposite` or `same` | empty |
| victim_transition | key | empty |
| aggressor_transition | key | axis 2 |
| net | key: the net's name | key |
| net_capacitance, net_resistance, coupling_split | values separated by spaces | values separated by spaces |
| receiver_cell, receiver_pin, receiver_node | key | key |
| slew_lower, slew_upper | the kit's slew thresholds | the kit's slew thresholds |
| coupling_capacitance | axis 1 | axis 1 |
| skew | axis 2 | empty |
| quiet_delay | the quiet victim's 50 % point at the measured node after the victim input's 50 % point, at the row's coupling; the same on every row of one coupling | empty |
| skew on a side of a cliff | axis 2, the skew from the row's `cliff_low` on the `before` side and from its `cliff_high` on the `after` side | empty |
| branch | empty, or `before` and `after` for the two sides of a cliff | empty |
| cliff_low, cliff_high | on a side of a cliff the bracket of the cliff on the row's coupling (s of skew from the quiet victim's 50 % point), else empty | empty |
| window_early, window_late | the skew window of the table (s), the same on every row | empty |
| nose_coupling, nose_skew | on a side of a cliff whose three-crossing region ends inside the couplings, the lowest coupling with the region and the cliff's low end there, else empty | empty |
| functional_glitch | the coupling from which the settled victim's own glitch crosses 50 %, where the table ends below it, else empty | empty |
| value | the figure | the figure |

The rows of one table share every key column and branch and hold each combination of their two axes exactly once, so the table is a full grid. The pending-list key of a table (`xtalk:KIT/CORNER/CELL/KIND/...`) names its key columns in the order of this table, the side with commas for spaces; both sides of a cliff share one key. Axes need not be evenly spaced, because each grid starts from the study's own points and gains interval midpoints wherever linear interpolation would miss the figure's bound by more than half (delta delay and glitch width max(5 %, 2 ps), glitch peak 30 mV).

## Reading

A value between grid points is read by bilinear interpolation, linear in both axes. The quiet delay between two coupling rows is read linearly in coupling, as the study reads it between its anchor runs, whose couplings are rows of every table. A query outside either axis is refused, not extrapolated. The delta-delay skew axis covers the window in which the aggressor's edge overlaps the victim's edge at the measured node, from the quiet victim's own timing at every anchor coupling, and its late end is extended until the delta delay there at the largest coupling is below 2 ps.

## Cliffs

Where an opposite aggressor's dip meets the victim's edge near its 50 % point, the delta delay falls from its peak to nearly nothing over a few picoseconds of skew, at a cliff whose skew moves with coupling; where the dip pushes the victim back across half the swing the cliff is a jump. No interpolation can read across it, so a table of an opposite aggressor is written as two full grids, one per side of the cliff (`branch` `before` for the earlier skews, `after` for the later). The two grids share their coupling rows, and every row of both carries the cliff's bracket on its coupling (`cliff_low`, `cliff_high`), the last interval of the study's halving of the side. Each grid has its own skew axis, measured from its own end of the bracket: a `before` row at skew axis value d stands for the skew `cliff_low` + d (d at most 0), and an `after` row for `cliff_high` + d (d at least 0). The cliff therefore lies at 0 on every row of both grids. A node whose skew lies beyond the window holds the value at the window's end.

A query at coupling c and skew s, with s inside the window and c inside the coupling rows, is read as follows. The bracket at c is `cliff_low` and `cliff_high`, each read linearly in coupling between the two rows around c. A skew at or below the low end reads the `before` grid bilinearly at c and s less the low end, and a skew at or above the high end the `after` grid at c and s less the high end. Inside the bracket both sides are read at their own ends of it (at 0 on their axes), and both values stand, the larger as the sign-off value. A reader that has run the point itself can tell its side from its own waveform: before the cliff the coupled victim's last 50 % crossing comes after the aggressor's 50 % point, after the cliff it comes first. Where that side differs from the one the table reads outside the bracket, the reading misses. The rows of the nose (`nose_coupling`) and of the row below it are both table rows, so the cliff narrows to the nose between them like anywhere else. A coupling above the last row of a table with `functional_glitch` lies in the functional-glitch region, or between the last row and it, and is refused with that reason: there the aggressor's dip on the settled victim crosses 50 % by itself and a delta delay has no meaning.

The rule is the function `reading` of src/brisk_victim/cliff.py, which the study, its gate, the playback-point chooser, the playback bench and the hand checks all use.
