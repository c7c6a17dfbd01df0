wake measurement with READY low at the end: no figure may be printed
* expect-missing overshoot_mv
* expect-missing final_error_mv
* expect-missing wakeup_us
vin vin 0 1.2
iin vin 0 1.1m
vref vref 0 0.9
vout vout 0 pwl(0 0 10n 0 500n 0.9 3u 0.9)
vload_meter vout load_in 0
iload load_in 0 1m
vready ready 0 pwl(0 0 2.8u 0 2.81u 1.2)
.tran 1n 3u
.control
run
let t_enable = 10n
let t_end = 3u
source $ROOT/benches/measure/wake.ctl
.endc
.end
