wake measurement on a garbled record without the READY node: no figure may be printed
* expect-missing overshoot_mv
* expect-missing final_error_mv
* expect-missing wakeup_us
* expect-missing iq_analog_ua
vin vin 0 1.2
iin vin 0 1.1m
vref vref 0 0.9
vout vout 0 pwl(0 0 10n 0 500n 0.9 3u 0.9)
vload_meter vout load_in 0
iload load_in 0 1m
.tran 1n 3u
.control
run
let t_enable = 10n
let t_end = 3u
source $ROOT/benches/measure/wake.ctl
.endc
.end
