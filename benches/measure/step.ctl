*ng_script
* load step figures: undershoot_mv after the rising edge, overshoot_mv after the falling edge

let supply_threshold = v(vin)[0] / 2
meas tran ready_at_rise find v(ready) at=$&t_rise
meas tran burst_at_rise find v(burst) at=$&t_rise
meas tran burst_at_fall find v(burst) at=$&t_fall
meas tran vref_at_rise find v(vref) at=$&t_rise
meas tran vref_at_fall find v(vref) at=$&t_fall
meas tran vout_lowest min v(vout) from=$&t_rise to=$&t_fall
meas tran vout_highest max v(vout) from=$&t_fall to=$&t_end

* meas clips a window to the record, so a record that ends early is refused here
let usable = 1
if time[length(time) - 1] lt t_end - 1p
  echo "error: the record ends before the step window"
  let usable = 0
end
if ready_at_rise lt supply_threshold
  echo "error: READY is low at the rising load edge, which must land in fine tuning"
  let usable = 0
end
if (burst_at_rise gt supply_threshold) + (burst_at_fall gt supply_threshold)
  echo "error: a burst is running at a load edge, which must land in fine tuning"
  let usable = 0
end

if usable
  let undershoot_mv = 1000 * (vref_at_rise - vout_lowest)
  let overshoot_mv = 1000 * (vout_highest - vref_at_fall)
  print undershoot_mv overshoot_mv
end
