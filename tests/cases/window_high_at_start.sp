window fine ramps on a record whose HIGH is asserted when its ramp starts: no figure may be printed
* expect-missing thr_hi_07_mv
* expect-missing margin_hi_07_mv
* expect-missing margin_lo_07_mv
vvin vin 0 1.2
vclk clk 0 pulse(0 1.2 2n 75p 75p 1.925n 4n)
vsref vref 0 0.9
vsout vout 0 pwl(0 0.9 8n 0.9 8.1n 0.9175 88n 0.9215 88.1n 0.9 96n 0.9 96.1n 0.882 176n 0.878
+ 176.1n 0.9 184n 0.9 184.1n 0.903 264n 0.899 268n 0.899)
vhigh high 0 pwl(0 0 8n 0 8.1n 1.2 88n 1.2 88.1n 0)
vlow low 0 pwl(0 0 130.5n 0 130.6n 1.2 176n 1.2 176.1n 0)
vup up 0 pwl(0 0 230.5n 0 230.6n 1.2)
.control
tran 20p 268n
let record_kind = 2
let ramp_step = 0.2m
let ramp_start = vector(3)
let ramp_end = vector(3)
let ramp_start[0] = 8n
let ramp_end[0] = 88n
let ramp_start[1] = 96n
let ramp_end[1] = 176n
let ramp_start[2] = 184n
let ramp_end[2] = 264n
set window_suffix = "_07"
source $ROOT/benches/measure/window.ctl
.endc
.end
