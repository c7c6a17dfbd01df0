weirlane power-down from regulation, then a second wake-up
.option num_threads=1
.include lane.spice

* the load leaves before EN falls, as a parked lane's would, and returns with EN
ven_source en_ideal 0 pwl(0 0 10n 0 10.1n {vdd} 1.2u {vdd} 1.2001u 0 2.3u 0 2.3001u {vdd})
vload_set load_set 0 pwl(0 1m 1.1u 1m 1.2u 0 2.3u 0 2.4u 1m)

.tran 50p 3.5u 0 200p
.save v(vout) v(vref) v(ready) v(vin) i(vin)

.control
run
rusage time
let t_wake = 2.3u
let t_end = 3.5u
source $ROOT/benches/measure/powerdown.ctl
.endc
.end
