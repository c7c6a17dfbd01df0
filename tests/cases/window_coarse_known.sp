window coarse ramps on a known record: ladder current and the trips handed to the fine ramps
* expect ladder_ua 9.0 0.05
* expect coarse_hi_mv 19.9671 0.005
* expect coarse_lo_mv 23.9733 0.005
* expect coarse_main_mv 3.9769 0.005
vvin vin 0 1.2
vclk clk 0 pulse(0 1.2 2n 75p 75p 1.925n 4n)
vsref vref 0 0.9
rsref vref 0 200k
vsout vout 0 pwl(0 0.9 8n 0.9 8.1n 0.906 72n 0.938 72.1n 0.9 80n 0.9 80.1n 0.894 144n 0.862
+ 144.1n 0.9 152n 0.9 152.1n 0.916 216n 0.884 220n 0.884)
rsout vout 0 200k
vhigh high 0 pwl(0 0 38.5n 0 38.6n 1.2 72n 1.2 72.1n 0)
vlow low 0 pwl(0 0 118.5n 0 118.6n 1.2 144n 1.2 144.1n 0)
vup up 0 pwl(0 0 194.5n 0 194.6n 1.2)
.control
tran 20p 220n
let record_kind = 1
let ramp_step = 2m
let ladder_from = 0
let ladder_to = 8n
let ramp_start = vector(3)
let ramp_end = vector(3)
let ramp_start[0] = 8n
let ramp_end[0] = 72n
let ramp_start[1] = 80n
let ramp_end[1] = 144n
let ramp_start[2] = 152n
let ramp_end[2] = 216n
set window_suffix = ""
source $ROOT/benches/measure/window.ctl
if $window_ok = 1
  let coarse_hi_mv = 1e3 * $window_trip_hi
  let coarse_lo_mv = 1e3 * $window_trip_lo
  let coarse_main_mv = 1e3 * $window_trip_main
  print coarse_hi_mv coarse_lo_mv coarse_main_mv
end
.endc
.end
