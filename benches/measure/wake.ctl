*ng_script
* wake figures: wakeup_us, final_error_mv, ready_us, iq_analog_ua, overshoot_mv

let vdd_level = v(vin)[0]
let t_window = t_end - 500n
let error = v(vout) - v(vref)
let error_size = abs(error)
let ready_threshold = vdd_level / 2

meas tran error_high max error from=$&t_window to=$&t_end
meas tran error_low min error from=$&t_window to=$&t_end
meas tran ready_low min v(ready) from=$&t_window to=$&t_end
meas tran t_settled when error_size=0.03 cross=last
meas tran t_ready when v(ready)=$&ready_threshold rise=1
* the highest VOUT above VREF from EN on, the wake-up overshoot that the lane's logic sees
meas tran error_peak max error from=$&t_enable to=$&t_end

* input current less the load and less the output capacitor's charge, at 1 nF
meas tran input_current avg i(vin) from=$&t_window to=$&t_end
meas tran load_current avg i(vload_meter) from=$&t_window to=$&t_end
meas tran vout_start find v(vout) at=$&t_window
* the last time point can fall short of the stop time, and $& prints only six digits, so 1 ns back
let t_last = t_end - 1n
meas tran vout_end find v(vout) at=$&t_last

* meas clips a window to the record, so a record that ends early is refused here
let usable = 1
if time[length(time) - 1] lt t_end - 1p
  echo "error: the record ends before the wake window"
  let usable = 0
end
if ready_low lt ready_threshold
  echo "error: READY is not high through the last 500 ns, so the wake run did not regulate"
  let usable = 0
end

if usable
  let final_error_mv = 1000 * error_high
  if -error_low gt error_high
    let final_error_mv = -1000 * error_low
  end
  let wakeup_us = 1e6 * (t_settled - t_enable)
  let ready_us = 1e6 * (t_ready - t_enable)
  let iq_analog_ua = 1e6 * (-input_current - load_current - 1n * (vout_end - vout_start) / 500n)
  * zero where VOUT never rises above VREF
  let overshoot_mv = 1000 * error_peak
  if error_peak lt 0
    let overshoot_mv = 0
  end
  print final_error_mv wakeup_us ready_us iq_analog_ua overshoot_mv
end
