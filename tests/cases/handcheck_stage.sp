hand check of $cell, $related to $output falling then rising, load $load farad
$models
.temp $temp

$subcircuit

* rails, wells and side inputs
vpwr vpwr 0 $vdd
vpb vpb 0 $vdd
vgnd vgnd 0 0
vnb vnb 0 0
$sides

* straight ramp up at $rise_start, down at $fall_start
vramp $related 0 pwl(0 0 $rise_start 0 $rise_end $vdd $fall_start $vdd $fall_end 0)
xhand $ports $cell
cout $output 0 $load

.tran $step $stop 0 $step

* output edges after the rising and the falling input, by the arc's sense
.measure tran cell_$after_rise trig v($related) val=$middle rise=1 targ v($output) val=$middle $after_rise=1
.measure tran cell_$after_fall trig v($related) val=$middle fall=1 targ v($output) val=$middle $after_fall=1
.measure tran fall_transition trig v($output) val=$upper fall=1 targ v($output) val=$lower fall=1
.measure tran rise_transition trig v($output) val=$lower rise=1 targ v($output) val=$upper rise=1
.end
