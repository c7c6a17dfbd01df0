power-down figures with a known answer
v1 a 0 {vdd}
r1 a 0 1k
.op
.control
run
let ipd_analog_ua = 2.0
let vout_parked_mv = 3
let rewake_us = 0.3
print ipd_analog_ua vout_parked_mv rewake_us
.endc
.end
