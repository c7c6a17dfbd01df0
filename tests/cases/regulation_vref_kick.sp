regulation measurement of the reference pin: 3 mV peak to peak in the ripple window, 10 mV outside it
* expect vref_pp_mv 3.0 0.05
* expect ripple_mv 12.0 0.05
* expect bursts 0 0
vin vin 0 1.2
vref vref 0 pwl(0 0.9 1.7u 0.9 1.75u 0.91 1.8u 0.9 3.1u 0.9 3.15u 0.902 3.2u 0.899 3.3u 0.901 3.4u 0.9 4.6u 0.9 4.65u 0.89 4.7u 0.9 4.9u 0.9)
vout vout 0 pwl(0 0 1.5u 0.905 2.0u 0.905 2.2u 0.85 3.0u 0.898 3.05u 0.904 3.15u 0.892 3.25u 0.904 3.35u 0.892 3.4u 0.898 3.6u 0.87 4.5u 0.915 4.9u 0.915)
vburst burst 0 pwl(0 0 0.5u 0 0.51u 1.2 1.0u 1.2 1.01u 0 2.1u 0 2.11u 1.2 2.6u 1.2 2.61u 0 3.5u 0 3.51u 1.2 4.0u 1.2 4.01u 0)
.tran 1n 4.9u
.control
run
let window_start = vector(3)
let window_end = vector(3)
let window_start[0] = 1.6u
let window_end[0] = 2.0u
let window_start[1] = 3.0u
let window_end[1] = 3.4u
let window_start[2] = 4.5u
let window_end[2] = 4.9u
let ripple_window = 1
source $ROOT/benches/measure/regulation.ctl
.endc
.end
