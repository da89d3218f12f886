* brisk-victim pin capacitance $cell $pin [$side]
$models
.include $cell_file
.param $params
.temp $temp
* trapezoidal integration leaves a spurious pin current of a few nA long after the edge (mux2_2 A0: 3.3 nA at the
* end of a 16 ns hold, 0.2 pA with gear), which the settle check reads as charge still moving; the charge agrees
* within 0.02 % either way
.option method=gear

* supplies and side inputs
$sources

* pin ramps up, holds, ramps down, holds
v_$pin $pin 0 pwl($ramp)
xdut $ports $cell

.tran $step $stop 0 $step

.measure tran charge_rise integ i(v_$pin) from=0 to={middle}
.measure tran charge_fall integ i(v_$pin) from={middle} to={settle_time}
.measure tran current_rise find i(v_$pin) at={middle}
.measure tran current_fall find i(v_$pin) at={settle_time}
.end
