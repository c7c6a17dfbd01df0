weirlane reset release on the switched supply, and the power-down block's clock current
.option num_threads=1 method=gear

* supply, clocks and enable
* EN rises 1.2 ns ahead of a CLK_FAST edge, so that the first gated edge meets the switched
* supply on its way up, and falls after the current's window.
vin vin 0 {vdd}
vfast_source clk_fast_ideal 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rfast_source clk_fast_ideal clk_fast 50
vfine_source clk_fine_ideal 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
rfine_source clk_fine_ideal clk_fine 50
ven_source en_ideal 0 pwl(0 0 3.775n 0 3.875n {vdd} 74n {vdd} 74.1n 0)
ren_source en_ideal en 50

* main_en from a rising-edge flop
* It toggles once a cycle, so the main comparator runs at 125 MHz, and each change lands 0.25 to
* 1.75 ns after the CLK_FAST edge, which walks it through the whole high phase.
vmain_source main_ideal 0 pwl(0 0 1.250n 0 1.300n {vdd} 5.550n {vdd} 5.600n 0 9.850n 0 9.900n
+ {vdd} 14.150n {vdd} 14.200n 0 18.450n 0 18.500n {vdd} 22.750n {vdd} 22.800n 0 25.250n 0 25.300n
+ {vdd} 29.550n {vdd} 29.600n 0 33.850n 0 33.900n {vdd} 38.150n {vdd} 38.200n 0 42.450n 0 42.500n
+ {vdd} 46.750n {vdd} 46.800n 0 49.250n 0 49.300n {vdd} 53.550n {vdd} 53.600n 0 57.850n 0 57.900n
+ {vdd} 62.150n {vdd} 62.200n 0 66.450n 0 66.500n {vdd} 70.750n {vdd} 70.800n 0)
rmain_source main_ideal main_en 50

xpd en clk_fast main_en awake vout vin 0 clk clk_main ena rst_n ladder_en vctrl clk_fine clk_fine_g
+ powerdown

* loads: the window comparators' clocks, the controller's clock net beyond the synchronizer's gate
* (the routed net's 32.9 fF less that gate's 5 fF, which is lifted), the main comparator's clock, the
* controller's clk_fine input, the array's nand2 inputs and a parked output
cwindow_clocks clk 0 20f
ccontroller_clock clk 0 28f
cfine_input clk_fine_g 0 3f
cmain_clock clk_main 0 10f
carray_enable ena 0 0.4p
vout_parked vout 0 0

* the controller's other cells on the switched supply, behind a meter
vctrl_meter vctrl vctrl_cells 0
cctrl_cells vctrl_cells 0 7p

.tran 10p 78n 0 20p
.save v(vin) v(en) v(vctrl) v(rst_n) v(clk) v(clk_main) v(sync_first) v(sync_second) v(awake)
+ v(ena) i(vin) i(vctrl_meter)

.control
run
rusage time
let t_quiet = 40n
let t_end = 72n
let t_stop = 78n
source $ROOT/benches/measure/reset_release.ctl
.endc
.end
