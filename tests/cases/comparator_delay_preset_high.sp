comparator delay on a record whose outp is already high at the edge: no delay may be printed
* expect-missing delay_ns
* expect-missing overdrive_mv
vvin vin 0 1.2
vclk clk 0 pulse(0 1.2 2n 75p 75p 1.925n 4n)
vref vref 0 0.9
vout vout 0 0.9
vrefm vref_main 0 0.9
voutm vout_main 0 0.9
voutp outp 0 pwl(0 0 22.5n 0 22.6n 1.2)
voutn outn 0 pwl(0 1.2 22.5n 1.2 22.6n 0)
.control
tran 10p 30n
let record_kind = 3
let record_end = 30n
let step_edge_after = 25n
set comparator_inner_trip = 0.5m
source $ROOT/benches/measure/comparator.ctl
.endc
.end
