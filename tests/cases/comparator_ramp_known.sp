comparator coarse ramp on a known record: supply current and the trip handed to the fine ramp
* expect supply_ua 37.0 0.05
* expect coarse_trip_mv 2.4922 0.01
vvin vin 0 1.2
isupply vin 0 37u
vclk clk 0 pulse(0 1.2 2n 75p 75p 1.925n 4n)
vref vref 0 pwl(0 0.89 24n 0.89 88n 0.91 90n 0.91)
vout vout 0 pwl(0 0.91 24n 0.91 88n 0.89 90n 0.89)
vrefm vref_main vref 0
voutm vout_main vout 0
voutp outp 0 pwl(0 0 62.5n 0 62.6n 1.2)
voutn outn 0 pwl(0 1.2 62.5n 1.2 62.6n 0)
.control
tran 20p 90n
let record_kind = 1
let record_end = 90n
let supply_from = 8n
let supply_to = 24n
let ramp_from = 24n
let ramp_step = 2.5m
source $ROOT/benches/measure/comparator.ctl
let coarse_trip_mv = 1e3 * $comparator_trip
print coarse_trip_mv
.endc
.end
