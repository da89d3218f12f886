* find at the stop time of a parametrised analysis
.param stop=1e-9
vn n 0 pwl(0 0 100e-12 1)
rn n 0 1k
.tran 1e-12 {stop}
.measure tran at_stop find v(n) at={stop}
.measure tran step_early find v(n) at={stop - 1e-12}
.end
