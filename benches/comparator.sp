* weirlane strongarm comparator: offset, decision delay and supply current
.option num_threads=1

.param cm=0.9
.param dpre=-20m dstart=-20m dend=20m
.param tjump=4n tramp=40n tend=104n
.param pstep1=0 pstep2=0 pstep3=0
.param tper=4n

* supplies
vvin vin 0 {vdd}
vcap vcap 0 {vdd}
vlen len 0 {vdd}
vrange range 0 {vdd}

* differential ramp and step pattern around cm
vrr rr1 0 pwl(0 {cm+dpre/2} {tjump} {cm+dpre/2} {tjump+100p} {cm+dstart/2} {tramp} {cm+dstart/2} {tend} {cm+dend/2})
vrp rr2 rr1 pwl(0 0 6n 0 6.1n {pstep1/2} 22n {pstep1/2} 22.1n {pstep2/2} 38n {pstep2/2} 38.1n {pstep3/2})
rrs rr2 vref 200
vor or1 0 pwl(0 {cm-dpre/2} {tjump} {cm-dpre/2} {tjump+100p} {cm-dstart/2} {tramp} {cm-dstart/2} {tend} {cm-dend/2})
vop or2 or1 pwl(0 0 6n 0 6.1n {-pstep1/2} 22n {-pstep1/2} 22.1n {-pstep2/2} 38n {-pstep2/2} 38.1n {-pstep3/2})
ros or2 vout 200

* clock
vclk clk1 0 pulse(0 {vdd} 2n 75p 75p {2n-75p} {tper})
rclk clk1 clk 100

* ladder and comparator
xlad vref vout len range range vref_main vout_main vout_dn vref_hi vref_lo vout_lo 0 window_ladder
xdut vref_main vout_main clk outp outn vin 0 strongarm

* capture stage and wires
cwp outp 0 10f
cwn outn 0 10f
xcpp capp outp vcap vcap sg13_lv_pmos w=2u l=0.13u
xcpn capp outp 0 0 sg13_lv_nmos w=1u l=0.13u
xcnp capn outn vcap vcap sg13_lv_pmos w=2u l=0.13u
xcnn capn outn 0 0 sg13_lv_nmos w=1u l=0.13u

.control
save v(outp) v(clk) v(vref) v(vout) v(vref_main) v(vout_main) i(vvin) v(vin)

* coarse ramp, 2.5 mV a cycle
tran 50p 106n 0 250p
let half = v(vin)[0]/2
let dif = v(vref) - v(vout)
let supply = 1
meas tran supply avg i(vvin) from=8n to=40n
if supply > 0
  echo "error: no supply current"
  quit 1
end
let supply_ua = 0 - 1e6*supply
set supply_text = $&supply_ua
let tup = -1
meas tran tup when v(outp)=$&half rise=1 from=40n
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

* fine ramp, 0.125 mV a cycle
alterparam dstart=$&lo
alterparam dend=$&hi
alterparam tramp=16n
alterparam tend=144n
reset
tran 50p 146n 0 250p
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
let offset_mv = 1e3*(dfine - 0.0625m)
set offset_text = $&offset_mv

* decision delay, clock slowed so the filters settle between edges
let base = dfine - 0.0625m - 20m
alterparam dpre=$&base
alterparam dstart=$&base
alterparam dend=$&base
alterparam pstep1=21m
alterparam pstep2=40m
alterparam pstep3=19m
alterparam tper=16n
reset
tran 50p 56n 0 250p
let half = v(vin)[0]/2
let tc2 = -1
let tc4 = -1
let tr = -1
let tf = -1
meas tran tc2 when v(clk)=$&half rise=2
meas tran tc4 when v(clk)=$&half rise=4
if tc2 < 0 or tc4 < 0
  echo "error: clock edges missing"
  quit 1
end
let before2 = 1
let before4 = 0
meas tran before2 find v(outp) at=$&tc2
meas tran before4 find v(outp) at=$&tc4
if before2 > half or before4 < half
  echo "error: outp not in the preset state"
  quit 1
end
meas tran tr when v(outp)=$&half rise=1 from=$&tc2
meas tran tf when v(outp)=$&half fall=1 from=$&tc4
if tr < 0 or tf < 0
  echo "error: outp did not switch at 1 mV overdrive"
  quit 1
end
let rise_ns = 1e9*(tr - tc2)
let fall_ns = 1e9*(tf - tc4)
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end

echo "offset_mv = $offset_text"
echo "delay_ns = $&delay_ns"
echo "supply_ua = $supply_text"
echo "rise and fall delays: $&rise_ns $&fall_ns ns"
.endc
.end
