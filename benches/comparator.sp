* weirlane strongarm comparator: offset, decision delay and supply current
.option num_threads=1

* Gear and a tight reltol, because the default tolerances moved the trip point by up to 0.9 mV
* and stopped one ramp with a timestep failure at vref.
.option method=gear reltol=1e-4

.param cm=0.9
.param dpre=-20m dstart=-20m dend=20m
.param tjump=4n tramp=24n tend=88n
.param pstep1=0 pstep2=0
.param tper=4n

* supplies and static controls
vvin vin 0 {vdd}
vcap vcap 0 {vdd}
vlen len 0 {vdd}
vrange range 0 {vdd}

* differential ramp and step pattern around cm
vrefr refr 0 pwl(0 {cm+dpre/2} {tjump} {cm+dpre/2} {tjump+100p} {cm+dstart/2} {tramp} {cm+dstart/2} {tend} {cm+dend/2})
vrefs refs refr pwl(0 0 6n 0 6.1n {pstep1/2} 22n {pstep1/2} 22.1n {pstep2/2})
rref refs vref 200
voutr outr 0 pwl(0 {cm-dpre/2} {tjump} {cm-dpre/2} {tjump+100p} {cm-dstart/2} {tramp} {cm-dstart/2} {tend} {cm-dend/2})
vouts outs outr pwl(0 0 6n 0 6.1n {-pstep1/2} 22n {-pstep1/2} 22.1n {-pstep2/2})
rout outs vout 200

* clock
vclk clks 0 pulse(0 {vdd} 2n 75p 75p {2n-75p} {tper})
rclk clks clk 100

* ladder and comparator
xladder vref vout len range range vref_main vout_main vout_dn vref_hi vref_lo vout_lo 0 window_ladder
xdut vref_main vout_main clk outp outn vin 0 strongarm

* capture stage on its own supply, wire estimate
cwirep outp 0 10f
cwiren outn 0 10f
xcapp capp outp vcap vcap sg13_lv_pmos w=2u l=0.13u $ with its nmos, about 5 fF like a flop input
xcapn capp outp 0 0 sg13_lv_nmos w=1u l=0.13u $ same
xcanp capn outn vcap vcap sg13_lv_pmos w=2u l=0.13u $ same
xcann capn outn 0 0 sg13_lv_nmos w=1u l=0.13u $ same

.control
save v(outp) v(clk) v(vref) v(vout) i(vvin) v(vin)

* offset_mv is v(vref) - v(vout) at the ladder pins where outp first rises, found by a coarse
* ramp of 2.5 mV a cycle and then a slow one of 0.2 mV a cycle at 0.9 V common mode.

* coarse ramp
tran 50p 90n 0 250p
if time[length(time)-1] < 90n - 1p
  echo "error: the coarse ramp stopped early"
  quit 1
end
let half = v(vin)[0]/2
let dif = v(vref) - v(vout)
let supply = 1
meas tran supply avg i(vvin) from=8n to=24n
if supply > 0
  echo "error: no supply current"
  quit 1
end
let supply_ua = 0 - 1e6*supply
set supply_text = $&supply_ua
let tup = -1
meas tran tup when v(outp)=$&half rise=1 from=24n
if tup < 0
  echo "error: outp never rose in the coarse ramp"
  quit 1
end
let tedge = 2n + 4n*floor((tup - 2n)/4n)
let dcoarse = 1
meas tran dcoarse find dif at=$&tedge
if dcoarse > 0.5
  echo "error: no coarse trip value"
  quit 1
end
let trip = dcoarse - 1.25m
let lo = trip - 3m
let hi = trip + 1m

* fine ramp
alterparam dstart=$&lo
alterparam dend=$&hi
alterparam tramp=16n
alterparam tend=96n
reset
tran 50p 98n 0 250p
if time[length(time)-1] < 98n - 1p
  echo "error: the fine ramp stopped early"
  quit 1
end
let half = v(vin)[0]/2
let dif = v(vref) - v(vout)
let tup = -1
meas tran tup when v(outp)=$&half rise=1 from=4n
if tup < 16n
  echo "error: outp did not rise inside the fine ramp"
  quit 1
end
let tedge = 2n + 4n*floor((tup - 2n)/4n)
let dfine = 1
meas tran dfine find dif at=$&tedge
if dfine > 0.5
  echo "error: no fine trip value"
  quit 1
end

* the trip lies between this edge and the one before, half a step down the ramp
let trip = dfine - 0.1m
let offset_mv = 1e3*trip
set offset_text = $&offset_mv

* decision delay
* The clock is slowed to 16 ns so the filters settle to the exact overdrive before each edge. The
* high phase stays 2 ns. Edge 1 presets outp low, edge 2 sees 1 mV above the trip, edge 3 1 mV below.
let base = trip - 20m
alterparam dpre=$&base
alterparam dstart=$&base
alterparam dend=$&base
alterparam pstep1=21m
alterparam pstep2=19m
alterparam tper=16n
reset
tran 50p 38n 0 250p
if time[length(time)-1] < 38n - 1p
  echo "error: the delay run stopped early"
  quit 1
end
let half = v(vin)[0]/2
let tc2 = -1
let tc3 = -1
meas tran tc2 when v(clk)=$&half rise=2
meas tran tc3 when v(clk)=$&half rise=3
if tc2 < 0 or tc3 < 0
  echo "error: clock edges missing"
  quit 1
end
let before2 = 1
let before3 = 0
meas tran before2 find v(outp) at=$&tc2
meas tran before3 find v(outp) at=$&tc3
if before2 > half or before3 < half
  echo "error: outp not in the preset state"
  quit 1
end
let tr = -1
let tf = -1
meas tran tr when v(outp)=$&half rise=1 from=$&tc2
meas tran tf when v(outp)=$&half fall=1 from=$&tc3
if tr < 0 or tf < 0
  echo "error: outp did not switch at 1 mV overdrive"
  quit 1
end
let rise_ns = 1e9*(tr - tc2)
let fall_ns = 1e9*(tf - tc3)
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end

echo "offset_mv = $offset_text"
echo "delay_ns = $&delay_ns"
echo "supply_ua = $supply_text"
echo "outp rise and fall delays: $&rise_ns and $&fall_ns ns"
rusage time
.endc
.end
