wake measurement on a known waveform that never rises above VREF: a dip below VREF must not read as overshoot
* expect overshoot_mv 0.0 0.05
* expect final_error_mv 3.0 0.05
* expect wakeup_us 0.817660 0.002
* expect iq_analog_ua 100.0 0.5
vin vin 0 1.2
iin vin 0 1.1m
vref vref 0 0.9
vout vout 0 pwl(0 0 10n 0 500n 0.895 700n 0.85 1u 0.897 3u 0.897)
vload_meter vout load_in 0
iload load_in 0 1m
vready ready 0 pwl(0 0 1.2u 0 1.21u 1.2)
.tran 1n 3u
.control
run
let t_enable = 10n
let t_end = 3u
source $ROOT/benches/measure/wake.ctl
.endc
.end
