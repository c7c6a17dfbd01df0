Weirlane power array drive, ratio and off leakage
.option num_threads=1

.param on_c0=1 on_coarse=1 on_f0=1 on_fine=1 on_ena=1 vout_level=0.9

* supplies and code bits at vin levels
vvin vin 0 {vdd}
vvout vout 0 {vout_level}
vena ena 0 {vdd*on_ena}
vc0 c0 0 {vdd*on_c0}
vcoarse coarse_rest 0 {vdd*on_coarse}
vf0 f0 0 {vdd*on_f0}
vfine fine_rest 0 {vdd*on_fine}

xarray
+ c0 coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ f0 fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ ena vin vout 0 power_array

.control
source $ROOT/benches/measure/array.ctl
rusage time
.endc

.end
