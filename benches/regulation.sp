weirlane regulation at 0.5, 4 and 8 mA in fine tuning
.option num_threads=1
.include lane.spice

* each plateau is measured over its last 250 ns, which opens about 0.14 us after the burst that its
* load edge starts: that burst ends about 0.57 us after the edge, and the wake-up's by 0.53 us
* The output starts charged just above VREF, as after a short park, so the burst starts at once
* when EN rises and READY comes about 0.25 us sooner than from a discharged output.
.ic v(vout)={vref_level + 0.015}
ven_source en_ideal 0 pwl(0 0 1n 0 1.1n {vdd})
vload_set load_set 0 pwl(0 0.5m 0.92u 0.5m 1.02u 4m 1.88u 4m 1.98u 8m)

.tran 50p 2.84u 0 200p
.save v(vout) v(vref) v(burst) v(vin)

.control
run
rusage time
let window_start = vector(3)
let window_end = vector(3)
let window_start[0] = 0.67u
let window_end[0] = 0.92u
let window_start[1] = 1.63u
let window_end[1] = 1.88u
let window_start[2] = 2.59u
let window_end[2] = 2.84u
let ripple_window = 1
source $ROOT/benches/measure/regulation.ctl
set wr_singlescale
wrdata regulation.txt v(vout) v(vref) v(burst)
.endc
.end
