weirlane load steps between 1 and 6 mA in fine tuning
.option num_threads=1
.include lane.spice

* The output starts charged just above VREF, as after a short park, so the burst starts at once
* when EN rises and READY comes about 0.25 us sooner than from a discharged output.
.ic v(vout)={vref_level + 0.015}
ven_source en_ideal 0 pwl(0 0 1n 0 1.1n {vdd})
vload_set load_set 0 pwl(0 1m 0.85u 1m 0.95u 6m 1.75u 6m 1.85u 1m)

.tran 50p 1.95u 0 200p
.save v(vout) v(vref) v(ready) v(burst) v(vin) i(vload_meter)

.control
run
rusage time
let t_rise = 0.85u
let t_fall = 1.75u
let t_end = 1.95u
source $ROOT/benches/measure/step.ctl
set wr_singlescale
wrdata step.txt v(vout) v(vref) v(burst) i(vload_meter)
.endc
.end
