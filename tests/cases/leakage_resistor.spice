* 1.2 Mohm from the supply in two halves: 1.0 uA at 1.2 V
.subckt weirlane_ctrl clk rst_n VDD VSS
rupper VDD middle 600k
rlower middle VSS 600k
.ends weirlane_ctrl
