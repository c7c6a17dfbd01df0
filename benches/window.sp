* weirlane window detector: both thresholds through the ladder, filters and kickback
.option num_threads=1

* Gear and a reltol of 3e-4, because the default tolerances move a comparator trip point by up to
* 0.9 mV. Against 1e-4, at tt and three mismatch samples, 3e-4 moved each trip by under 0.002 mV
* or by one 0.2 mV step of the fine ramp, either way, in 27% less time.
.option method=gear reltol=3e-4
.include ../cells/window.spice

.param vrefv=0.9 code0=1 code1=1
.param lead=40n ramp=64n
.param hi0=6m hi1=38m lo0=6m lo1=38m main0=-16m main1=16m

* supplies and static controls
vvin vin 0 {vdd}
vcap vcap 0 {vdd}
vlen len 0 {vdd}
vrange0 range0 0 {code0*vdd}
vrange1 range1 0 {code1*vdd}

* vout ramps through the high threshold, the low threshold and the main trip in turn
* Each 8 ns gap holds vout at the next ramp's first level, so the filters have settled by the
* ramp's first edge. A main trip below zero otherwise read as already asserted there.
vsref refs 0 {vrefv}
rref refs vref 200
vsout outs 0 pwl(0 {vrefv} {lead} {vrefv} {lead+0.1n} {vrefv+hi0} {lead+ramp} {vrefv+hi1}
+ {lead+0.1n+ramp} {vrefv-lo0} {lead+8.1n+ramp} {vrefv-lo0} {lead+8n+2*ramp} {vrefv-lo1}
+ {lead+8.1n+2*ramp} {vrefv-main0} {lead+16.1n+2*ramp} {vrefv-main0}
+ {lead+16n+3*ramp} {vrefv-main1} {lead+20n+3*ramp} {vrefv-main1})
rout outs vout 200

* clock
vclk clks 0 pulse(0 {vdd} 2n 75p 75p {2n-75p} 4n)
rclk clks clk 100

* window detector and the main comparator on its filtered outputs
xwindow vref vout len range0 range1 clk vin 0 high low vref_main vout_main window
xmain vref_main vout_main clk up up_n vin 0 strongarm
cwireup up 0 10f
cwireupn up_n 0 15f

* capture stages
xcaphp caph high vcap vcap sg13_lv_pmos w=2u l=0.13u $ with its nmos, about 5 fF like a flop input
xcaphn caph high 0 0 sg13_lv_nmos w=1u l=0.13u $ same
xcaplp capl low vcap vcap sg13_lv_pmos w=2u l=0.13u $ same
xcapln capl low 0 0 sg13_lv_nmos w=1u l=0.13u $ same
xcapup capu up vcap vcap sg13_lv_pmos w=2u l=0.13u $ same
xcapun capu up 0 0 sg13_lv_nmos w=1u l=0.13u $ same

.control
save v(high) v(low) v(up) v(clk) v(vref) v(vout) v(vin) i(vsref) i(vsout)

* vref 0.9 V with range code 11, then 0.7 V with range code 00
foreach reference 0.9 0.7
  set window_suffix = ""
  let code = 1
  if $reference < 0.8
    set window_suffix = "_07"
    let code = 0
  end
  alterparam vrefv=$reference
  alterparam code0=$&code
  alterparam code1=$&code

  * coarse ramps of 2 mV a cycle, after 40 ns in which the ladder current is taken
  alterparam lead=40n
  alterparam ramp=64n
  alterparam hi0=6m
  alterparam hi1=38m
  alterparam lo0=6m
  alterparam lo1=38m
  alterparam main0=-16m
  alterparam main1=16m
  reset
  tran 50p 252n 0 250p
  let record_kind = 1
  let ramp_step = 2m
  let ladder_from = 8n
  let ladder_to = 40n
  let ramp_start = vector(3)
  let ramp_end = vector(3)
  let ramp_start[0] = 40n
  let ramp_end[0] = 104n
  let ramp_start[1] = 112n
  let ramp_end[1] = 176n
  let ramp_start[2] = 184n
  let ramp_end[2] = 248n
  source $ROOT/benches/measure/window.ctl
  if $window_ok = 0
    quit 1
  end

  * fine ramps of 0.2 mV a cycle from 3 mV below each coarse trip
  let hi0 = $window_trip_hi - 3m
  let lo0 = $window_trip_lo - 3m
  let main0 = $window_trip_main - 3m
  let hi1 = hi0 + 4m
  let lo1 = lo0 + 4m
  let main1 = main0 + 4m
  alterparam lead=8n
  alterparam ramp=80n
  alterparam hi0=$&hi0
  alterparam hi1=$&hi1
  alterparam lo0=$&lo0
  alterparam lo1=$&lo1
  alterparam main0=$&main0
  alterparam main1=$&main1
  reset
  tran 50p 268n 0 250p
  let record_kind = 2
  let ramp_step = 0.2m
  let ramp_start = vector(3)
  let ramp_end = vector(3)
  let ramp_start[0] = 8n
  let ramp_end[0] = 88n
  let ramp_start[1] = 96n
  let ramp_end[1] = 176n
  let ramp_start[2] = 184n
  let ramp_end[2] = 264n
  source $ROOT/benches/measure/window.ctl
  if $window_ok = 0
    quit 1
  end
end
rusage time
.endc
.end
