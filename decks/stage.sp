* brisk-victim stage $cell $arc input $input_edge
$models
.include $cell_file
.param $params
.temp $temp

* supplies and side inputs
$sources

* input ramp and load
v_$related $related 0 pwl($ramp)
xdut $ports $cell
cload $output 0 {load}

.tran $step $stop 0 $step

* last crossing of each level in the output's direction
.measure tran level_05 when v($output)=$v05 $output_edge=last
.measure tran level_10 when v($output)=$v10 $output_edge=last
.measure tran level_20 when v($output)=$v20 $output_edge=last
.measure tran level_30 when v($output)=$v30 $output_edge=last
.measure tran level_40 when v($output)=$v40 $output_edge=last
.measure tran level_50 when v($output)=$v50 $output_edge=last
.measure tran level_60 when v($output)=$v60 $output_edge=last
.measure tran level_70 when v($output)=$v70 $output_edge=last
.measure tran level_80 when v($output)=$v80 $output_edge=last
.measure tran level_90 when v($output)=$v90 $output_edge=last
.measure tran level_95 when v($output)=$v95 $output_edge=last
.measure tran settle find v($output) at={settle_time}
.end
