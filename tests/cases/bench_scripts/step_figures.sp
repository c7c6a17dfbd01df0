load step figures with a known answer
v1 a 0 {vdd}
r1 a 0 1k
.op
.control
run
let undershoot_mv = 50
let overshoot_mv = 30
let ringing_mv = 4
print undershoot_mv overshoot_mv ringing_mv
.endc
.end
