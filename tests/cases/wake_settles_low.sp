wake measurement on a known waveform: the largest error in the last 500 ns is below VREF
* expect wakeup_us 0.767778 0.002
* expect final_error_mv 12.0 0.05
* expect iq_analog_ua 116.0 0.5
* expect overshoot_mv 50.0 0.05
vin vin 0 1.2
iin vin 0 1.1m
vref vref 0 0.9
vout vout 0 pwl(0 0 10n 0 500n 0.9 600n 0.95 1u 0.905 2.5u 0.905 2.75u 0.888 2.9u 0.893 3u 0.897)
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
