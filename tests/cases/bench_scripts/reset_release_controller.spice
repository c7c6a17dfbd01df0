* a synthesised controller cut down to its reset synchronizer and a few neighbours
.subckt weirlane_ctrl clk rst_n up
+ awake VDD VSS
X_1_ _1_ clk VDD VSS sg13g2_buf_1
X_2_ sync_clk _1_ sync_gate_enable_latched VDD VSS sg13g2_and2_1
X_3_ sync_gate_enable awake VDD VSS sg13g2_inv_1
X_4_ _9_ VDD VSS sg13g2_tiehi
Xsync_gate_enable_latched__DLATCH_N_ sync_gate_enable_latched sync_gate_enable clk _9_ VDD VSS sg13g2_dllrq_1
Xrelease_sync_0___DFF_PN0_ release_sync_0_ sync_clk _9_ rst_n VDD VSS sg13g2_dfrbpq_1
Xrelease_sync_1___DFF_PN0_ release_sync_1_ sync_clk release_sync_0_ rst_n VDD VSS sg13g2_dfrbpq_1
X_5_ awake release_sync_1_ VDD VSS sg13g2_buf_1
Xstate_0___DFF_PN0_ state_0_ _6_ up awake VDD VSS sg13g2_dfrbpq_1
Xstate_1___DFF_PN0_ state_1_ _6_ state_0_ awake VDD VSS sg13g2_dfrbpq_1
X_7_ _6_ _1_ mode_latched VDD VSS sg13g2_and2_1
Xmode_latched__DLATCH_N_ mode_latched up clk _9_ VDD VSS sg13g2_dllrq_1
.ends weirlane_ctrl
