comparator delay on a known record whose outn falls later than outp rises
* expect delay_ns 0.8 0.005
* expect overdrive_mv 1.2 0.01
vvin vin 0 1.2
vclk clk 0 pulse(0 1.2 2n 75p 75p 1.925n 4n)
vref vref 0 0.9
vout vout 0 0.9
vrefm vref_main 0 pwl(0 0.9 24n 0.9 24.1n 0.90085)
voutm vout_main 0 pwl(0 0.9 24n 0.9 24.1n 0.89915)
voutp outp 0 pwl(0 0 26.6375n 0 26.7375n 1.2)
voutn outn 0 pwl(0 1.2 26.7875n 1.2 26.8875n 0)
.control
tran 10p 30n
let record_kind = 3
let record_end = 30n
let step_edge_after = 25n
set comparator_inner_trip = 0.5m
source $ROOT/benches/measure/comparator.ctl
.endc
.end
