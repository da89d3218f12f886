* brisk-victim coupled stage $cell $arc input $input_edge aggressor $aggressor_edge
$models
.include $cell_file
.param $params
.temp $temp

* supplies and side inputs
$sources

* victim input, switching aggressor and the quiet copy's aggressor
v_$related $related 0 pwl($ramp)
v_aggressor aggressor 0 pwl($aggressor)
v_quiet quiet 0 $quiet_level

* victim coupled to the switching aggressor
xcoupled $coupled_ports $cell
$coupled_net

* identical victim beside the quiet aggressor
xquiet $quiet_ports $cell
$quiet_net

.tran $step $stop 0 $step

* last crossing of half the swing at the measured receiver pin; the first shows a second crossing
.measure tran coupled_last when v($coupled_node)=$v50 $output_edge=last
.measure tran coupled_first when v($coupled_node)=$v50 $output_edge=1
.measure tran quiet_05 when v($quiet_node)=$v05 $output_edge=last
.measure tran quiet_50 when v($quiet_node)=$v50 $output_edge=last
.measure tran quiet_95 when v($quiet_node)=$v95 $output_edge=last
.measure tran coupled_settle find v($coupled_node) at={settle_time}
.measure tran quiet_settle find v($quiet_node) at={settle_time}
.end
