weirlane wake-up from power-down at 1 mA
.option num_threads=1
.include lane.spice

ven_source en_ideal 0 pwl(0 0 10n 0 10.1n {vdd})
vload_set load_set 0 1m

.tran 50p 1.65u 0 200p
.save v(vout) v(vref) v(ready) v(burst) v(vin) i(vin) i(vload_meter)
.save i(v.xdut.vsense_clocks) i(v.xdut.vsense_window) i(v.xdut.vsense_main) i(v.xdut.vsense_drivers)
.save i(v.xdut.vsense_string)

.control
run
rusage time
let t_enable = 10n
let t_end = 1.65u
source $ROOT/benches/measure/wake.ctl
source $ROOT/benches/measure/supply_blocks.ctl
set wr_singlescale
wrdata wake.txt v(vout) v(vref) v(ready) v(burst)
.endc
.end
