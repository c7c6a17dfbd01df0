reset release measurement on a record whose main comparator clock never runs: no figure may be printed
* expect-missing release_margin_ns
* expect-missing sync_low_mv
* expect-missing sync_first_edge
* expect-missing sync_second_edge
* expect-missing ena_early_mv
* expect-missing ena_off_ns
* expect-missing main_cut_pulses
* expect-missing block_ua
* expect-missing clk_rise_ps
* expect-missing clk_fall_ps
* expect-missing main_rise_ps
* expect-missing main_fall_ps
vin vin 0 1.2
iin vin 0 40u
ven en 0 pwl(0 0 3.9n 0 4.0n 1.2 74n 1.2 74.1n 0)
vctrl vctrl 0 pwl(0 0 4n 0 6n 1.2)
vctrl_meter vctrl vctrl_cells 0
ictrl vctrl_cells 0 10u
vrst rst_n 0 pwl(0 0 6.9n 0 7.1n 1.2 74.2n 1.2 74.4n 0)
vclk clk 0 pulse(0 1.2 1n 50p 50p 1.95n 4n)
* a whole pulse in every second cycle, but the one from 25 ns is cut at 26 ns
vmain clk_main main_cut 0
vcut main_cut 0 pwl(0 0 26n 0 26.1n -1.2 27.1n -1.2 27.2n 0)
* the first flop follows the supply up before its reset takes hold
vfirst sync_first 0 pwl(0 0 5.5n 0.5 6.2n 0.02 9.4n 0.02 9.6n 1.2)
vsecond sync_second 0 pwl(0 0 13.5n 0 13.7n 1.2)
vawake awake 0 pwl(0 0 13.5n 0 13.7n 1.2)
vena ena 0 pwl(0 0 9.9n 0 10n 0.05 10.1n 0 14n 0 14.5n 1.2 74.2n 1.2 74.6n 0)
.tran 10p 78n
.control
run
let t_quiet = 40n
let t_end = 72n
let t_stop = 78n
source $ROOT/benches/measure/reset_release.ctl
.endc
.end
