power-down measurement on a known waveform: discharge, leakage, second wake-up
* expect ipd_analog_ua 5.0 0.01
* expect vout_parked_mv 5.0 0.01
* expect rewake_us 0.677778 0.002
vin vin 0 1.2
iin vin 0 pwl(0 1.1m 1.7u 1.1m 1.71u 5u 3.0u 5u 3.01u 1.1m)
vref vref 0 0.9
vout vout 0 pwl(0 0 1u 0.9 1.7u 0.9 2.5u 0.005 3.0u 0.005 3.5u 0.95 3.9u 0.905 4.5u 0.905)
vready ready 0 pwl(0 0 1.2u 0 1.21u 1.2 1.7u 1.2 1.71u 0 4.2u 0 4.21u 1.2)
.tran 1n 4.5u
.control
run
let t_wake = 3.0u
let t_end = 4.5u
source $ROOT/benches/measure/powerdown.ctl
.endc
.end
