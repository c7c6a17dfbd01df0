*ng_script
* comparator figures: supply_ua from the coarse ramp (record_kind 1), offset_mv from the fine
* ramp (2) and delay_ns from the step (3)
* A ramp record moves v(vref) - v(vout) up by ramp_step every clock period. The trip is
* the ladder pin difference just before the edge that first sets outp, less half a step. It is
* left in $comparator_trip, and the difference at the comparator pins in $comparator_inner_trip.
* $comparator_ok is 1 only when the record gave its figures.

set comparator_ok = 0
let half = v(vin)[0] / 2
let dif = v(vref) - v(vout)
let inner = v(vref_main) - v(vout_main)
let usable = 1

* meas clips a window to the record, so a record that ends early is refused here
if time[length(time) - 1] lt record_end - 1p
  echo "error: the comparator record ends early"
  let usable = 0
end

* supply current
if usable * (record_kind eq 1)
  let supply = 1
  meas tran supply avg i(vvin) from=$&supply_from to=$&supply_to
  if supply ge 0
    echo "error: no supply current"
    let usable = 0
  else
    let supply_ua = -1e6 * supply
    print supply_ua
  end
end

* trip of a ramp
if usable * (record_kind le 2)
  let outp_before = 1
  meas tran outp_before find v(outp) at=$&ramp_from
  let tup = -1
  meas tran tup when v(outp)=$&half rise=1 from=$&ramp_from
  if (outp_before gt half) + (tup lt ramp_from)
    echo "error: outp did not rise inside the ramp"
    let usable = 0
  end
end
if usable * (record_kind le 2)
  let tedge = -1
  meas tran tedge when v(clk)=$&half rise=last to=$&tup
  if tedge lt ramp_from
    echo "error: no clock edge before outp rose"
    let usable = 0
  end
end
if usable * (record_kind le 2)
  let tsample = tedge - 50p
  let dedge = 1
  let iedge = 1
  meas tran dedge find dif at=$&tsample
  meas tran iedge find inner at=$&tsample
  let trip = dedge - ramp_step / 2
  let inner_trip = iedge - ramp_step / 2
  set comparator_trip = $&trip
  set comparator_inner_trip = $&inner_trip
  if record_kind eq 2
    let offset_mv = 1e3 * trip
    print offset_mv
  end
  set comparator_ok = 1
end

* decision delay after the step
* The overdrive is taken at the comparator pins just before the edge, against the inner trip of
* the fine ramp, because the filters have not settled after the step.
if usable * (record_kind eq 3)
  let tc = -1
  meas tran tc when v(clk)=$&half rise=1 from=$&step_edge_after
  let pbefore = 1
  let nbefore = 0
  meas tran pbefore find v(outp) at=$&tc
  meas tran nbefore find v(outn) at=$&tc
  if (tc lt step_edge_after) + (pbefore gt half) + (nbefore lt half)
    echo "error: no clock edge after the step, or the outputs were not low before it"
    let usable = 0
  end
end
if usable * (record_kind eq 3)
  let tr = -1
  let tf = -1
  meas tran tr when v(outp)=$&half rise=1 from=$&tc
  meas tran tf when v(outn)=$&half fall=1 from=$&tc
  if (tr lt tc) + (tf lt tc)
    echo "error: the outputs did not switch after the step"
    let usable = 0
  end
end
if usable * (record_kind eq 3)
  let rise_ns = 1e9 * (tr - tc)
  let fall_ns = 1e9 * (tf - tc)
  let delay_ns = rise_ns
  if fall_ns gt rise_ns
    let delay_ns = fall_ns
  end
  let tsense = tc - 50p
  let isense = 1
  meas tran isense find inner at=$&tsense
  let overdrive_mv = 1e3 * (isense - $comparator_inner_trip)
  print delay_ns overdrive_mv
  set comparator_ok = 1
end
