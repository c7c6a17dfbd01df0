supply probes by block on a record that ends before the window: no figure may be printed
* expect-missing clocks_ua
* expect-missing window_ua
* expect-missing main_ua
* expect-missing drivers_ua
* expect-missing string_ua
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
let t_end = 1.2u
source $ROOT/benches/measure/supply_blocks.ctl
.endc
.end
