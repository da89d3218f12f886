* brisk-victim glitch $cell $output [$state] aggressor $aggressor_edge
$models
.include $cell_file
.param $params
.temp $temp

* supplies and held inputs
$sources

* aggressor
v_aggressor aggressor 0 pwl($aggressor)

* quiet victim and its net
xvictim $ports $cell
$net

.tran $step $stop 0 $step

.measure tran quiet find v($node) at={quiet_time}
.measure tran settle find v($node) at={settle_time}
.end
