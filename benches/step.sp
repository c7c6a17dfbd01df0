weirlane load steps between 1 and 6 mA in fine tuning
.option num_threads=1
.include lane.spice

ven_source en_ideal 0 pwl(0 0 10n 0 10.1n {vdd})
vload_set load_set 0 pwl(0 1m 1.7u 1m 1.8u 6m 2.7u 6m 2.8u 1m)

.tran 50p 3.5u 0 200p
.save v(vout) v(vref) v(ready) v(burst) v(vin)

.control
run
rusage totalcputime
let t_rise = 1.7u
let t_fall = 2.7u
let t_end = 3.5u
source $ROOT/benches/measure/step.ctl
.endc
.end
