*ng_script
* regulation figures: dc_error_mv for each window, ripple_mv and vref_pp_mv in one window, bursts over all windows

let count = length(time)
let error = v(vout) - v(vref)
let burst_high = v(burst) gt (v(vin)[0] / 2)

* meas clips a window to the record, so a record that ends early is refused here
if time[count - 1] lt window_end[length(window_end) - 1] - 1p
  echo "error: the record ends before the last regulation window"
else
  let rise_time = time[1,count - 1]
  let burst_rise = burst_high[1,count - 1] gt burst_high[0,count - 2]
  let bursts = 0
  let window = 0
  while window lt length(window_start)
    let start = window_start[window]
    let stop = window_end[window]
    meas tran mean_error avg error from=$&start to=$&stop
    let dc_error_mv = 1000 * mean_error
    print dc_error_mv
    if window = ripple_window
      meas tran vout_high max v(vout) from=$&start to=$&stop
      meas tran vout_low min v(vout) from=$&start to=$&stop
      let ripple_mv = 1000 * (vout_high - vout_low)
      print ripple_mv

      * comparator kickback at the reference pin, behind the bench's source resistance
      meas tran vref_high max v(vref) from=$&start to=$&stop
      meas tran vref_low min v(vref) from=$&start to=$&stop
      let vref_pp_mv = 1000 * (vref_high - vref_low)
      print vref_pp_mv
    end

    * a burst already running when the window opens counts as one entry
    let inside = (rise_time gt start) * (rise_time le stop)
    let bursts = bursts + mean(burst_rise * inside) * length(inside)
    meas tran burst_at_start find v(burst) at=$&start
    let bursts = bursts + (burst_at_start gt (v(vin)[0] / 2))
    let window = window + 1
  end
  print bursts
end
