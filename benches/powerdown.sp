weirlane power-down from regulation, then a second wake-up
.option num_threads=1
.include lane.spice

* the load leaves before EN falls, as a parked lane's would, and returns with EN
ven_source en_ideal 0 pwl(0 0 10n 0 10.1n {vdd} 1.1u {vdd} 1.1001u 0 2.2u 0 2.2001u {vdd})
vload_set load_set 0 pwl(0 1m 1.0u 1m 1.1u 0 2.2u 0 2.3u 1m)

.tran 50p 3.35u 0 200p
.save v(vout) v(vref) v(ready) v(vin) i(vin)

.control
run
rusage time
let t_wake = 2.2u
let t_end = 3.35u
source $ROOT/benches/measure/powerdown.ctl
.endc
.end
