comparator delay on a record without outn: no delay may be printed
* expect-missing delay_ns
vvin vin 0 1.2
vclk clk 0 pulse(0 1.2 2n 75p 75p 1.925n 4n)
vref vref 0 0.9
vout vout 0 0.9
vrefm vref_main 0 0.9
voutm vout_main 0 0.9
voutp outp 0 pwl(0 0 26.6375n 0 26.7375n 1.2)
.control
tran 10p 30n
let record_kind = 3
let record_end = 30n
let step_edge_after = 25n
set comparator_inner_trip = 0.5m
source $ROOT/benches/measure/comparator.ctl
.endc
.end
