* weirlane strongarm comparator: offset, decision delay and supply current
.option num_threads=1

* Gear and a tight reltol, because the default tolerances moved the trip point by up to 0.9 mV
* and stopped one ramp with a timestep failure at vref.
.option method=gear reltol=1e-4

.param cm=0.9
.param dpre=-20m dstart=-20m dend=20m
.param tjump=4n tramp=24n tend=88n
.param pstep=0

* supplies and static controls
vvin vin 0 {vdd}
vcap vcap 0 {vdd}
vlen len 0 {vdd}
vrange range 0 {vdd}

* differential ramp and step pattern around cm
vrefr refr 0 pwl(0 {cm+dpre/2} {tjump} {cm+dpre/2} {tjump+100p} {cm+dstart/2} {tramp} {cm+dstart/2} {tend} {cm+dend/2})
vrefs refs refr pwl(0 0 24n 0 24.05n {pstep/2})
rref refs vref 200
voutr outr 0 pwl(0 {cm-dpre/2} {tjump} {cm-dpre/2} {tjump+100p} {cm-dstart/2} {tramp} {cm-dstart/2} {tend} {cm-dend/2})
vouts outs outr pwl(0 0 24n 0 24.05n {-pstep/2})
rout outs vout 200

* clock
vclk clks 0 pulse(0 {vdd} 2n 75p 75p {2n-75p} 4n)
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
save v(outp) v(outn) v(clk) v(vref) v(vout) v(vref_main) v(vout_main) i(vvin) v(vin)

* coarse ramp of 2.5 mV a cycle
tran 50p 90n 0 250p
let record_kind = 1
let record_end = 90n
let supply_from = 8n
let supply_to = 24n
let ramp_from = 24n
let ramp_step = 2.5m
source $ROOT/benches/measure/comparator.ctl
if $comparator_ok = 0
  quit 1
end

* fine ramp of 0.2 mV a cycle from 3 mV below the coarse trip
let lo = $comparator_trip - 3m
let hi = $comparator_trip + 1m
alterparam dstart=$&lo
alterparam dend=$&hi
alterparam tramp=16n
alterparam tend=96n
reset
tran 50p 98n 0 250p
let record_kind = 2
let record_end = 98n
let ramp_from = 16n
let ramp_step = 0.2m
source $ROOT/benches/measure/comparator.ctl
if $comparator_ok = 0
  quit 1
end

* delay
* The input sits 1 mV below the trip, so the edges up to 22 ns decide low as in the ramp, and steps
* at the 24 ns falling edge to 1.9 mV above it. Behind the filters that is close to 1 mV above the
* trip at the 26 ns edge, which the measurement prints as overdrive_mv. The clock stays at 250 MHz
* because the trip from the ramps holds only for the kickback of that rate.
let base = $comparator_trip - 1m
alterparam dpre=$&base
alterparam dstart=$&base
alterparam dend=$&base
alterparam pstep=2.9m
reset
tran 50p 30n 0 250p
let record_kind = 3
let record_end = 30n
let step_edge_after = 25n
source $ROOT/benches/measure/comparator.ctl
if $comparator_ok = 0
  quit 1
end
rusage time
.endc
.end
