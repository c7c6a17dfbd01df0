*ng_script
* power-down figures: ipd_analog_ua and vout_parked_mv before the second enable, rewake_us after it

let supply_threshold = v(vin)[0] / 2
let t_quiet = t_wake - 200n
let error_size = abs(v(vout) - v(vref))
meas tran input_current avg i(vin) from=$&t_quiet to=$&t_wake
meas tran vout_parked find v(vout) at=$&t_wake
meas tran ready_parked max v(ready) from=$&t_quiet to=$&t_wake
* the last time point can fall short of the stop time, and $& prints only six digits, so 1 ns back
let t_last = t_end - 1n
meas tran ready_final find v(ready) at=$&t_last
meas tran t_settled when error_size=0.03 cross=last from=$&t_wake to=$&t_end

* meas clips a window to the record, so a record that ends early is refused here
let usable = 1
if time[length(time) - 1] lt t_end - 1p
  echo "error: the record ends before the second wake-up"
  let usable = 0
end
if ready_parked gt supply_threshold
  echo "error: READY stays high with EN low"
  let usable = 0
end
if ready_final lt supply_threshold
  echo "error: READY is low at the end of the second wake-up"
  let usable = 0
end

if usable
  let ipd_analog_ua = -1e6 * input_current
  let vout_parked_mv = 1000 * vout_parked
  let rewake_us = 1e6 * (t_settled - t_wake)
  print ipd_analog_ua vout_parked_mv rewake_us
end
