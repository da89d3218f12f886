* brisk-victim playback delta_delay $cell $label
.include $header
.include $netlist
.temp $temp

* supply and victim input
v_vdd vdd 0 $vdd
v_input input 0 pwl($victim_ramp)

* victim beside the switching aggressor
xcoupled $coupled_ports $cell
$coupled_net

* victim beside the held aggressor
xquiet $quiet_ports $cell
$quiet_net

* aggressor and its initial level
v_aggressor aggressor 0 pwl($aggressor_ramp)
v_held held 0 $held

.tran $step $stop 0 $step

* last crossing of half the supply at each receiver pin
.measure tran coupled when v($coupled_node)=$half $output_edge=last
.measure tran quiet when v($quiet_node)=$half $output_edge=last
.measure tran coupled_end find v($coupled_node) at=$settle_time
.measure tran quiet_end find v($quiet_node) at=$settle_time
.end
