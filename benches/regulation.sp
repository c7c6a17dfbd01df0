weirlane regulation at 0.5, 4 and 8 mA in fine tuning
.option num_threads=1
.include lane.spice

* each plateau is measured over its last 300 ns: the burst at a load edge ends 0.57 us after the
* edge at every corner and the first window opens after READY, which rises by 1.06 us
ven_source en_ideal 0 pwl(0 0 10n 0 10.1n {vdd})
vload_set load_set 0 pwl(0 0.5m 1.4u 0.5m 1.5u 4m 2.4u 4m 2.5u 8m)

.tran 50p 3.4u 0 200p
.save v(vout) v(vref) v(burst) v(vin)

.control
run
rusage time
let window_start = vector(3)
let window_end = vector(3)
let window_start[0] = 1.1u
let window_end[0] = 1.4u
let window_start[1] = 2.1u
let window_end[1] = 2.4u
let window_start[2] = 3.1u
let window_end[2] = 3.4u
let ripple_window = 1
source $ROOT/benches/measure/regulation.ctl
set wr_singlescale
wrdata regulation.txt v(vout) v(vref) v(burst)
.endc
.end
