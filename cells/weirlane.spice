.subckt weirlane vin vss vout vref clk_fast clk_fine en range0 range1 ready burst

* supply current probes
* Zero-volt sources split the input current by block for the quiescent budget. The array's own
* ground carries only its drivers' current, and the window's VOUT pin the output string's.
vsense_clocks vin vin_clocks 0
vsense_window vin vin_window 0
vsense_main vin vin_main 0
vsense_drivers vss_array vss 0
vsense_string vout vout_window 0

* power-down and clock gating
xpd en clk_fast main_en awake vout vin_clocks vss clk clk_main ena rst_n ladder_en vctrl clk_fine
+ clk_fine_g powerdown
* The controller's clock port drives its three clock gates and their route directly, which the bridge
* does not load. The wake bench checks this load against the routed controller's clock net.
cclock_root clk vss 32.9f

* controller cells on the switched supply
* The cells of the controller are not simulated here (it runs through d_cosim), so their
* capacitance on the switched supply is an estimate.
cctrl_cells vctrl vss 7p

* window detector
xwindow vref vout_window ladder_en range0 range1 clk vin_window vss high low vref_main vout_main window

* main comparator
xmain vref_main vout_main clk_main up up_b vin_main vss strongarm
cup_inputs up vss 5f $ the controller gate inputs that take UP
cup_wire up vss 10f
cupb_wire up_b vss 15f

* controller
* The input bridges switch at 40 and 60% of VIN. With one threshold at mid-supply a latch output
* resolving slowly chattered across it, and the burst of events stopped the transient.
* The delays stand for the input buffers and the controller's clock tree. CLK_FINE's bridge is
* slower by the delay that the flow's hold repair puts on it, so that the latches and gates that
* take it close on the clock first, as in the routed controller.
aclock_in [clk rst_n up high low] [clk_d rst_n_d up_d high_d low_d] bridge_in
afine_in [clk_fine_g] [clk_fine_d] bridge_fine
cfine_input clk_fine_g vss 3f $ the controller's clk_fine input, which the bridge does not load
acontrol [clk_d clk_fine_d rst_n_d up_d high_d low_d]
+ [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d c12_d c13_d c14_d c15_d c16_d c17_d c18_d c19_d c20_d c21_d c22_d c23_d c24_d c25_d c26_d c27_d c28_d c29_d c30_d c31_d c32_d c33_d c34_d c35_d c36_d c37_d c38_d c39_d c40_d c41_d c42_d c43_d c44_d c45_d c46_d c47_d c48_d c49_d c50_d c51_d c52_d c53_d c54_d c55_d c56_d c57_d c58_d c59_d c60_d c61_d c62_d c63_d
+ f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d f16_d f17_d f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d
+ ready_d burst_d main_en_d awake_d] controller
acode_out [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d c12_d c13_d c14_d c15_d c16_d c17_d c18_d c19_d c20_d c21_d c22_d c23_d c24_d c25_d c26_d c27_d c28_d c29_d c30_d c31_d c32_d c33_d c34_d c35_d c36_d c37_d c38_d c39_d c40_d c41_d c42_d c43_d c44_d c45_d c46_d c47_d c48_d c49_d c50_d c51_d c52_d c53_d c54_d c55_d c56_d c57_d c58_d c59_d c60_d c61_d c62_d c63_d
+ f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d f16_d f17_d f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d
+ ready_d burst_d main_en_d awake_d]
+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ ready burst main_en awake] bridge_out
cawake_wire awake vss 5f
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=60p fall_delay=60p
.model bridge_fine adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=300p fall_delay=300p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p
.model controller d_cosim simulation="$ROOT/build/weirlane_ctrl.so" delay=150p

* power array
xarray c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ ena vin vout vss_array power_array

* reference decoupling
* The comparators pull about 40 fC from VREF at each clock edge through the filters and the
* string. Eight 8.3 pF squares (66.6 pF) on the pin hold that under 2 mV behind a 100 Ohm source
* at every corner; five gave 2.12 mV at ff_hot, where the comparators are fastest.
xvref_cap0 vref vss cap_cmim w=74.5u l=74.5u
xvref_cap1 vref vss cap_cmim w=74.5u l=74.5u
xvref_cap2 vref vss cap_cmim w=74.5u l=74.5u
xvref_cap3 vref vss cap_cmim w=74.5u l=74.5u
xvref_cap4 vref vss cap_cmim w=74.5u l=74.5u
xvref_cap5 vref vss cap_cmim w=74.5u l=74.5u
xvref_cap6 vref vss cap_cmim w=74.5u l=74.5u
xvref_cap7 vref vss cap_cmim w=74.5u l=74.5u

* output capacitor, 1 nF of cap_cmim in ten banks
xcap0 vout vss output_cap_bank
xcap1 vout vss output_cap_bank
xcap2 vout vss output_cap_bank
xcap3 vout vss output_cap_bank
xcap4 vout vss output_cap_bank
xcap5 vout vss output_cap_bank
xcap6 vout vss output_cap_bank
xcap7 vout vss output_cap_bank
xcap8 vout vss output_cap_bank
xcap9 vout vss output_cap_bank
.ends weirlane

* 100 pF: twelve 74.5 um squares at 1.5 fF/um2
.subckt output_cap_bank plus minus
xc0 plus minus cap_cmim w=74.5u l=74.5u
xc1 plus minus cap_cmim w=74.5u l=74.5u
xc2 plus minus cap_cmim w=74.5u l=74.5u
xc3 plus minus cap_cmim w=74.5u l=74.5u
xc4 plus minus cap_cmim w=74.5u l=74.5u
xc5 plus minus cap_cmim w=74.5u l=74.5u
xc6 plus minus cap_cmim w=74.5u l=74.5u
xc7 plus minus cap_cmim w=74.5u l=74.5u
xc8 plus minus cap_cmim w=74.5u l=74.5u
xc9 plus minus cap_cmim w=74.5u l=74.5u
xc10 plus minus cap_cmim w=74.5u l=74.5u
xc11 plus minus cap_cmim w=74.5u l=74.5u
.ends output_cap_bank
