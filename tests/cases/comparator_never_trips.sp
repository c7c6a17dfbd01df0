comparator fine ramp on a record whose outp never rises: no offset may be printed
* expect-missing offset_mv
vvin vin 0 1.2
vclk clk 0 pulse(0 1.2 2n 75p 75p 1.925n 4n)
vref vref 0 pwl(0 0.8984 16n 0.8984 96n 0.9004 98n 0.9004)
vout vout 0 pwl(0 0.9016 16n 0.9016 96n 0.8996 98n 0.8996)
vrefm vref_main vref 0
voutm vout_main vout 0
voutp outp 0 0
voutn outn 0 1.2
.control
tran 20p 98n
let record_kind = 2
let record_end = 98n
let ramp_from = 16n
let ramp_step = 0.2m
source $ROOT/benches/measure/comparator.ctl
.endc
.end
