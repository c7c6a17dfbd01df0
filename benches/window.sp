* weirlane window detector: both thresholds through the ladder, filters and kickback
.option num_threads=1

* Gear and a tight reltol, as in the comparator bench, because the default tolerances move a
* comparator trip point by up to 0.9 mV.
.option method=gear reltol=1e-4
.include ../cells/window.spice

.param vrefv=0.9 code0=1 code1=1

* supplies and static controls
vvin vin 0 {vdd}
vcap vcap 0 {vdd}
vlen len 0 {vdd}
vrange0 range0 0 {code0*vdd}
vrange1 range1 0 {code1*vdd}

* vout steps into the window edges and ramps through them at 0.2 mV a cycle
vsref refs 0 {vrefv}
rref refs vref 200
vsout outs 0 pwl(0 {vrefv} 40n {vrefv} 40.1n {vrefv+17m} 60n {vrefv+17m} 260n {vrefv+27m}
+ 260.1n {vrefv} 300n {vrefv} 300.1n {vrefv-16m} 320n {vrefv-16m} 520n {vrefv-26m})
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
save v(high) v(low) v(vref) v(vout) v(vin) i(vsref) i(vsout)

* vref 0.9 V, range code 11
tran 50p 524n 0 250p
if time[length(time)-1] < 524n - 1p
  echo "error: the run at 0.9 V stopped early"
  quit 1
end
let half = v(vin)[0]/2
let strings = i(vsref) + i(vsout)
let ladder = 1
meas tran ladder avg strings from=8n to=40n
if ladder > 0
  echo "error: no ladder current"
  quit 1
end
let ladder_ua = 0 - 1e6*ladder
set ladder_text = $&ladder_ua

* each threshold is the pin difference at the edge that first asserts, less half a step
let above = v(vout) - v(vref)
let below = v(vref) - v(vout)
let before = 1
meas tran before find v(high) at=59n
let thi = -1
meas tran thi when v(high)=$&half rise=1 from=60n
if before > half or thi < 60n or thi > 260n
  echo "error: high did not assert inside its ramp at 0.9 V"
  quit 1
end
let tedge = 2n + 4n*floor((thi - 2n)/4n)
let dhi = 1
meas tran dhi find above at=$&tedge
let before = 1
meas tran before find v(low) at=319n
let tlo = -1
meas tran tlo when v(low)=$&half rise=1 from=320n
if before > half or tlo < 320n
  echo "error: low did not assert inside its ramp at 0.9 V"
  quit 1
end
let tedge = 2n + 4n*floor((tlo - 2n)/4n)
let dlo = 1
meas tran dlo find below at=$&tedge
if dhi > 0.5 or dlo > 0.5
  echo "error: no threshold value at 0.9 V"
  quit 1
end
let thr_hi_mv = 1e3*(dhi - 0.1m)
let thr_lo_mv = 1e3*(dlo - 0.1m)
set hi_text = $&thr_hi_mv
set lo_text = $&thr_lo_mv

* vref 0.7 V, range code 00
alterparam vrefv=0.7
alterparam code0=0
alterparam code1=0
reset
tran 50p 524n 0 250p
if time[length(time)-1] < 524n - 1p
  echo "error: the run at 0.7 V stopped early"
  quit 1
end
let half = v(vin)[0]/2
let above = v(vout) - v(vref)
let below = v(vref) - v(vout)
let before = 1
meas tran before find v(high) at=59n
let thi = -1
meas tran thi when v(high)=$&half rise=1 from=60n
if before > half or thi < 60n or thi > 260n
  echo "error: high did not assert inside its ramp at 0.7 V"
  quit 1
end
let tedge = 2n + 4n*floor((thi - 2n)/4n)
let dhi = 1
meas tran dhi find above at=$&tedge
let before = 1
meas tran before find v(low) at=319n
let tlo = -1
meas tran tlo when v(low)=$&half rise=1 from=320n
if before > half or tlo < 320n
  echo "error: low did not assert inside its ramp at 0.7 V"
  quit 1
end
let tedge = 2n + 4n*floor((tlo - 2n)/4n)
let dlo = 1
meas tran dlo find below at=$&tedge
if dhi > 0.5 or dlo > 0.5
  echo "error: no threshold value at 0.7 V"
  quit 1
end
let thr_hi_07_mv = 1e3*(dhi - 0.1m)
let thr_lo_07_mv = 1e3*(dlo - 0.1m)

echo "thr_hi_mv = $hi_text"
echo "thr_lo_mv = $lo_text"
echo "thr_hi_07_mv = $&thr_hi_07_mv"
echo "thr_lo_07_mv = $&thr_lo_07_mv"
echo "ladder_ua = $ladder_text"
rusage time
.endc
.end
