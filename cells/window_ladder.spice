.subckt window_ladder vref vout ladder_en range0 range1 vref_main vout_main vout_dn vref_hi vref_lo vout_lo vss

* range decoder
* The cell has no vin pin, so the decoder and every gate drive run from ladder_en, which sits at
* vin while the ladder is enabled. In power-down they all fall to vss with the open strings.
xinv0p range0_n range0 ladder_en ladder_en sg13_lv_pmos w=0.5u l=0.13u $ static, minimum
xinv0n range0_n range0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
xinv1p range1_n range1 ladder_en ladder_en sg13_lv_pmos w=0.5u l=0.13u $ static, minimum
xinv1n range1_n range1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
xsel0 range1_n range0_n sel0 sel0_n ladder_en vss window_select
xsel1 range1_n range0 sel1 sel1_n ladder_en vss window_select
xsel2 range1 range0_n sel2 sel2_n ladder_en vss window_select
xsel3 range1 range0 sel3 sel3_n ladder_en vss window_select

* reference string, 200 kohm with taps at 0.97647, 0.97500, 0.97333 and 0.97143
xrefr0 vref rt3 vss rppd w=1u l=18.045u $ 4706 ohm, 2/85 of the string
xrefr1 rt3 rt2 vss rppd w=1u l=0.87u $ 294 ohm to the 0.975 tap
xrefr2 rt2 rt1 vss rppd w=1u l=1.025u $ 333 ohm to the 0.97333 tap
xrefr3 rt1 rt0 vss rppd w=1u l=1.21u $ 381 ohm to the 0.97143 tap
xrefr4 rt0 rb1 vss rppd w=1u l=93.49u b=1 $ quarter of the 193.7 kohm bottom
xrefr5 rb1 rb2 vss rppd w=1u l=93.49u b=1 $ same
xrefr6 rb2 rb3 vss rppd w=1u l=93.49u b=1 $ same
xrefr7 rb3 rbot vss rppd w=1u l=93.49u b=1 $ same
xrefsw rbot ladder_en vss vss sg13_lv_nmos w=2u l=0.3u $ 550 ohm on, counted in the bottom, low leakage off

* output string, a copy of the reference string
xoutr0 vout ot3 vss rppd w=1u l=18.045u $ 4706 ohm, 2/85 of the string
xoutr1 ot3 ot2 vss rppd w=1u l=0.87u $ 294 ohm to the 0.975 tap
xoutr2 ot2 ot1 vss rppd w=1u l=1.025u $ 333 ohm to the 0.97333 tap
xoutr3 ot1 ot0 vss rppd w=1u l=1.21u $ 381 ohm to the 0.97143 tap
xoutr4 ot0 ob1 vss rppd w=1u l=93.49u b=1 $ quarter of the 193.7 kohm bottom
xoutr5 ob1 ob2 vss rppd w=1u l=93.49u b=1 $ same
xoutr6 ob2 ob3 vss rppd w=1u l=93.49u b=1 $ same
xoutr7 ob3 obot vss rppd w=1u l=93.49u b=1 $ same
xoutsw obot ladder_en vss vss sg13_lv_nmos w=2u l=0.3u $ 550 ohm on, counted in the bottom, low leakage off

* tap selection
xtapref vref rt3 rt2 rt1 rt0 vref_lo sel3 sel3_n sel2 sel2_n sel1 sel1_n sel0 sel0_n vss window_tap
xtapout vout ot3 ot2 ot1 ot0 vout_dn sel3 sel3_n sel2 sel2_n sel1 sel1_n sel0 sel0_n vss window_tap

* matched input filters
xfiltrm vref vref_main ladder_en vss window_filter
xfiltom vout vout_main ladder_en vss window_filter
xfiltrh vref vref_hi ladder_en vss window_filter
xfiltol vout vout_lo ladder_en vss window_filter

.ends window_ladder

.subckt window_select a b sel sel_n rail vss
xnandpa sel_n a rail rail sg13_lv_pmos w=0.5u l=0.13u $ static, minimum
xnandpb sel_n b rail rail sg13_lv_pmos w=0.5u l=0.13u $ static, minimum
xnandna sel_n a mid vss sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
xnandnb mid b vss vss sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
xinvp sel sel_n rail rail sg13_lv_pmos w=0.5u l=0.13u $ static, minimum
xinvn sel sel_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
.ends window_select

* Every tap path is padded to 5551 ohm, the source resistance of the 0.97143 tap, so the kickback
* sees the same source on every range code.
.subckt window_tap top t3 t2 t1 t0 out sel3 sel3_n sel2 sel2_n sel1 sel1_n sel0 sel0_n vss
xpad3 t3 c3 vss rppd w=1u l=3.448u $ 956 ohm, pads the 4595 ohm tap
xpad2 t2 c2 vss rppd w=1u l=2.358u $ 676 ohm, pads the 4875 ohm tap
xpad1 t1 c1 vss rppd w=1u l=1.128u $ 360 ohm, pads the 5191 ohm tap
xgate3n c3 sel3 out vss sg13_lv_nmos w=1u l=0.13u $ helps only at the lowest taps and fast corners
xgate3p c3 sel3_n out top sg13_lv_pmos w=2u l=0.13u $ carries the tap, well on the string top
xgate2n c2 sel2 out vss sg13_lv_nmos w=1u l=0.13u $ same as gate 3
xgate2p c2 sel2_n out top sg13_lv_pmos w=2u l=0.13u $ same as gate 3
xgate1n c1 sel1 out vss sg13_lv_nmos w=1u l=0.13u $ same as gate 3
xgate1p c1 sel1_n out top sg13_lv_pmos w=2u l=0.13u $ same as gate 3
xgate0n t0 sel0 out vss sg13_lv_nmos w=1u l=0.13u $ same as gate 3
xgate0p t0 sel0_n out top sg13_lv_pmos w=2u l=0.13u $ same as gate 3
xcap out vss cap_cmim w=11.5u l=11.5u $ 0.2 pF holds the tap against kickback
.ends window_tap

* The filter resistor equals the 5551 ohm of a tap path. Behind the capacitor-tail preamplifier the
* kickback hardly moves the thresholds (an 18% change moves them by about 1 mV at VREF 0.9 V and
* 0.6 mV at 0.7 V). A lower value centres the window on the string's ratios but takes the LOW
* threshold at VREF 0.7 V and ff_hot towards its 19.5 mV floor.
.subckt window_filter in out rail vss
xres in mid vss rppd w=1u l=21.32u $ 5551 ohm
xgaten mid rail out vss sg13_lv_nmos w=1u l=0.13u $ always on, matches a selected tap gate
xgatep mid vss out in sg13_lv_pmos w=2u l=0.13u $ always on, matches a selected tap gate
xdummyn mid vss out vss sg13_lv_nmos w=3u l=0.13u $ off, the junctions of three idle tap gates
xdummyp mid rail out in sg13_lv_pmos w=6u l=0.13u $ off, the junctions of three idle tap gates
xcap out vss cap_cmim w=11.5u l=11.5u $ 0.2 pF, same as a tap
.ends window_filter
