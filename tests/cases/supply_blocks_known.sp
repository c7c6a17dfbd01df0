supply probes by block on known currents, the main comparator's switching at half duty
* expect clocks_ua 20.0 0.01
* expect window_ua 30.0 0.01
* expect main_ua 7.5 0.05
* expect drivers_ua 2.0 0.01
* expect string_ua 4.5 0.01
.subckt probes vin vss vout
vsense_clocks vin clocks 0
iclocks clocks vss 20u
vsense_window vin window 0
iwindow window vss 30u
vsense_main vin main 0
imain main vss pulse(0 15u 0 10p 10p 1.99n 4n)
idrivers vin drivers 2u
vsense_drivers drivers vss 0
vsense_string vout string 0
istring string vss 4.5u
.ends
vin vin 0 1.2
vout vout 0 0.9
xdut vin 0 vout probes
.tran 10p 1u
.control
run
let t_window = 500n
let t_end = 1u
source $ROOT/benches/measure/supply_blocks.ctl
.endc
.end
