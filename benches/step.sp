weirlane load steps between 1 and 6 mA in fine tuning
.option num_threads=1
.include lane.spice

ven_source en_ideal 0 pwl(0 0 10n 0 10.1n {vdd})
vload_set load_set 0 pwl(0 1m 1.12u 1m 1.22u 6m 2.02u 6m 2.12u 1m)

.tran 50p 2.22u 0 200p
.save v(vout) v(vref) v(ready) v(burst) v(vin) i(vload_meter)

.control
run
rusage time
let t_rise = 1.12u
let t_fall = 2.02u
let t_end = 2.22u
source $ROOT/benches/measure/step.ctl
set wr_singlescale
wrdata step.txt v(vout) v(vref) v(burst) i(vload_meter)
.endc
.end
