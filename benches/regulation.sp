weirlane regulation at 0.5, 4 and 8 mA in fine tuning
.option num_threads=1
.include lane.spice

* each plateau is measured over its last 250 ns, which opens about 0.14 us after the burst that its
* load edge starts: that burst ends about 0.57 us after the edge, and the wake-up's by 0.81 us
ven_source en_ideal 0 pwl(0 0 10n 0 10.1n {vdd})
vload_set load_set 0 pwl(0 0.5m 1.2u 0.5m 1.3u 4m 2.16u 4m 2.26u 8m)

.tran 50p 3.12u 0 200p
.save v(vout) v(vref) v(burst) v(vin)

.control
run
rusage time
let window_start = vector(3)
let window_end = vector(3)
let window_start[0] = 0.95u
let window_end[0] = 1.2u
let window_start[1] = 1.91u
let window_end[1] = 2.16u
let window_start[2] = 2.87u
let window_end[2] = 3.12u
let ripple_window = 1
source $ROOT/benches/measure/regulation.ctl
set wr_singlescale
wrdata regulation.txt v(vout) v(vref) v(burst)
.endc
.end
