load step measurement on a record with no burst after the rising edge: no figure may be printed
* expect-missing undershoot_mv
* expect-missing overshoot_mv
* expect-missing ringing_mv
vin vin 0 1.2
vref vref 0 0.9
vout vout 0 pwl(0 0 1u 0.9 1.7u 0.9 1.8u 0.85 2.0u 0.9 2.7u 0.9 2.8u 0.97 3.0u 0.9 3.5u 0.9)
vready ready 0 pwl(0 0 1.2u 0 1.21u 1.2)
vburst burst 0 pwl(0 0 0.5u 0 0.51u 1.2 1.0u 1.2 1.01u 0)
.tran 1n 3.5u
.control
run
let t_rise = 1.7u
let t_fall = 2.7u
let t_end = 3.5u
source $ROOT/benches/measure/step.ctl
.endc
.end
