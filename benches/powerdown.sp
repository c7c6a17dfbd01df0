weirlane power-down from regulation, then a second wake-up
.option num_threads=1
.include lane.spice

* The output starts charged just above VREF, as after a short park, so the burst starts at once
* when EN rises and READY comes about 0.25 us sooner than from a discharged output.
.ic v(vout)={vref_level + 0.015}

* the load leaves before EN falls, as a parked lane's would, and returns with EN
ven_source en_ideal 0 pwl(0 0 1n 0 1.1n {vdd} 0.83u {vdd} 0.8301u 0 1.93u 0 1.9301u {vdd})
vload_set load_set 0 pwl(0 1m 0.73u 1m 0.83u 0 1.93u 0 2.03u 1m)

.tran 50p 3.08u 0 200p
.save v(vout) v(vref) v(ready) v(vin) i(vin)

.control
run
rusage time
let t_wake = 1.93u
let t_end = 3.08u
source $ROOT/benches/measure/powerdown.ctl
.endc
.end
