* Gear integration, because trapezoidal integration stopped five runs with "timestep too small"
* at burst edges, where many code bits switch at once.
* XSPICE clips each analog input of a code model to a step of 25% or 0.1 V per Newton iteration
* and counts every clip as non-convergence without naming a node. At the bridges' comparator
* inputs this stopped three runs with "timestep too small; cause unrecorded". The clip is opened
* to 100 V, so that no input step is cut; the comparators and the bridges are unchanged.
* A reltol of 2e-3 takes about 30% less analysis time than the default 1e-3. At tt the wake and step
* benches moved by at most 0.01 mV of error, 8 ns of wake-up, 0.23 uA of quiescent current and
* 0.02 mV of undershoot, overshoot and ringing.
.option method=gear convstep=100 convabsstep=100 reltol=2e-3

* supply, reference and clocks of one lane
* The range code follows the reference band of the datasheet, so a run at another VREF needs only
* vref_level.
.param vref_level=0.9
.param range1_level={vref_level > 0.7999 ? vdd : 0}
.param range0_level={(vref_level > 0.8499) || ((vref_level > 0.7499) && (vref_level < 0.7999)) ? vdd : 0}
vin vin 0 {vdd}
vref_source vref_ideal 0 {vref_level}
rref_source vref_ideal vref 100
vfast_source clk_fast_ideal 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rfast_source clk_fast_ideal clk_fast 50
vfine_source clk_fine_ideal 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
rfine_source clk_fine_ideal clk_fine 50
ren_source en_ideal en 50
vrange1 range1 0 {range1_level}
vrange0 range0 0 {range0_level}

* ready and burst drive a flop input and a wire each
cready ready 0 15f
cburst burst 0 15f

xdut vin 0 vout vref clk_fast clk_fine en range0 range1 ready burst weirlane

* step control at the comparators' decisions
* The latch nodes hold a few fC, under the charge tolerance, so the truncation error control let
* steps of two to three regeneration time constants through a decision. Newton then ran away to NaN
* and every shorter retry started from it ("timestep too small"). Each probe copies a latch
* difference onto a bench node whose 2 pF charge the error control does see, and loads no node of
* the macro. The window comparators need theirs on the edges where the main comparator is idle in
* fine tuning: at VREF 0.7 V and ss_cold their inputs sit near 0.63 V during a decision and
* regenerate slowly.
gregen_main 0 regen_main xdut.xmain.lp xdut.xmain.ln 1
rregen_main regen_main 0 1
cregen_main regen_main 0 2p
gregen_high 0 regen_high xdut.xwindow.xhigh.lp xdut.xwindow.xhigh.ln 1
rregen_high regen_high 0 1
cregen_high regen_high 0 2p
gregen_low 0 regen_low xdut.xwindow.xlow.lp xdut.xwindow.xlow.ln 1
rregen_low regen_low 0 1
cregen_low regen_low 0 2p
.include ../cells/window.spice
.include ../cells/weirlane.spice

* load of the lane: a current source above 0.3 V, folding back to zero at 0 V so that a discharged output stays at 0 V
vload_meter vout load_in 0
bload load_in 0 i = v(load_set) * min(1, max(0, v(load_in)) / 0.3)
