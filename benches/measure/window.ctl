*ng_script
* window figures from one record at one reference, chosen by record_kind
*   1 coarse ramps: the trips of HIGH, LOW and the main comparator in $window_trip_hi, _lo, _main
*   2 fine ramps: thr_hi, thr_lo, main_trip, margin_hi and margin_lo, each with $window_suffix and _mv
* The record holds three ramps, given by ramp_start and ramp_end: VOUT - VREF rising for HIGH,
* VREF - VOUT rising for LOW and again for the main comparator's outp (node up). Each ramp moves
* by ramp_step every clock period. A trip is the pin difference just before the edge
* that first asserts, less half a step.
* $window_ok is 1 only when the record gave its figures.

set window_ok = 0
let half = v(vin)[0] / 2
let usable = 1

* meas clips a window to the record, so a record that ends early is refused here
if time[length(time) - 1] lt ramp_end[2] - 1p
  echo "error: the window record ends early"
  let usable = 0
end

* ladder current
if usable * (record_kind eq 1)
  let strings = i(vsref) + i(vsout)
  let ladder = 1
  meas tran ladder avg strings from=$&ladder_from to=$&ladder_to
  if ladder ge 0
    echo "error: no ladder current"
    let usable = 0
  else
    let ladder_ua = -1e6 * ladder
    print ladder_ua
  end
end

* trips of the three ramps
let trips = vector(3)
let ramp = 0
while usable * (ramp lt 3)
  if ramp eq 0
    let dif = v(vout) - v(vref)
    let out = v(high)
  else
    let dif = v(vref) - v(vout)
    if ramp eq 1
      let out = v(low)
    else
      let out = v(up)
    end
  end

  * the first edge of a ramp must still decide low, else the trip lies below the ramp
  let tcheck = ramp_start[ramp] + 3.5n
  let tstop = ramp_end[ramp]
  let before = 1
  meas tran before find out at=$&tcheck
  let tup = -1
  meas tran tup when out=$&half rise=1 from=$&tcheck to=$&tstop
  if (before gt half) + (tup lt tcheck)
    echo "error: no assertion inside ramp $&ramp"
    let usable = 0
  else
    let tedge = -1
    meas tran tedge when v(clk)=$&half rise=last from=$&tcheck to=$&tup
    let tsample = tedge - 50p
    let dedge = 1
    meas tran dedge find dif at=$&tsample
    if (tedge lt tcheck) + (abs(dedge) gt 0.1)
      echo "error: no trip value in ramp $&ramp"
      let usable = 0
    else
      let trips[ramp] = dedge - ramp_step / 2
    end
  end
  let ramp = ramp + 1
end

if usable * (record_kind eq 1)
  let trip_hi = trips[0]
  let trip_lo = trips[1]
  let trip_main = trips[2]
  set window_trip_hi = $&trip_hi
  set window_trip_lo = $&trip_lo
  set window_trip_main = $&trip_main
  set window_ok = 1
end

* the fine loop settles where the main comparator trips, so each margin is taken from there
if usable * (record_kind eq 2)
  let thr_hi{$window_suffix}_mv = 1e3 * trips[0]
  let thr_lo{$window_suffix}_mv = 1e3 * trips[1]
  let main_trip{$window_suffix}_mv = 1e3 * trips[2]
  let margin_hi{$window_suffix}_mv = 1e3 * (trips[0] + trips[2])
  let margin_lo{$window_suffix}_mv = 1e3 * (trips[1] - trips[2])
  print thr_hi{$window_suffix}_mv thr_lo{$window_suffix}_mv main_trip{$window_suffix}_mv
  print margin_hi{$window_suffix}_mv margin_lo{$window_suffix}_mv
  set window_ok = 1
end
