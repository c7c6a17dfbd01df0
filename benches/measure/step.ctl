*ng_script
* load step figures: undershoot_mv after the rising edge, overshoot_mv after the falling edge,
* ringing_mv over the last 128 ns of the burst that follows the rising edge

let supply_threshold = v(vin)[0] / 2
meas tran ready_at_rise find v(ready) at=$&t_rise
meas tran burst_at_rise find v(burst) at=$&t_rise
meas tran burst_at_fall find v(burst) at=$&t_fall
meas tran vref_at_rise find v(vref) at=$&t_rise
meas tran vref_at_fall find v(vref) at=$&t_fall
meas tran vout_lowest min v(vout) from=$&t_rise to=$&t_fall
meas tran vout_highest max v(vout) from=$&t_fall to=$&t_end

* end of the burst after the rising edge
* A failed meas keeps the old value of its vector, so it starts below the edge.
let burst_end = -1
meas tran burst_end when v(burst)=$&supply_threshold fall=1 td=$&t_rise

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
if (burst_end lt t_rise + 128n) + (burst_end gt t_fall)
  echo "error: no burst ends between the rising and the falling load edge"
  let usable = 0
end

if usable
  let ringing_start = burst_end - 128n
  meas tran ringing_high max v(vout) from=$&ringing_start to=$&burst_end
  meas tran ringing_low min v(vout) from=$&ringing_start to=$&burst_end
  let undershoot_mv = 1000 * (vref_at_rise - vout_lowest)
  let overshoot_mv = 1000 * (vout_highest - vref_at_fall)
  let ringing_mv = 1000 * (ringing_high - ringing_low)
  print undershoot_mv overshoot_mv ringing_mv
end
