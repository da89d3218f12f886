* brisk-victim playback glitch_peak $cell $label
.include $header
.include $netlist
.temp $temp

* supply
v_vdd vdd 0 $vdd

* quiet victim
xvictim $victim_ports $cell
$victim_net

* aggressor
v_aggressor aggressor 0 pwl($aggressor_ramp)

.tran $step $stop 0 $step

* quiet level before the aggressor starts, then the excursion from it
.measure tran level find v($victim_node) at=$quiet_time
.measure tran extreme $extreme v($victim_node)
.measure tran peak param='extreme-level'
.measure tran ending find v($victim_node) at=$settle_time
.end
