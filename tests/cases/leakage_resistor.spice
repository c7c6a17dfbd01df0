* 1.2 Mohm from the supply: 1.0 uA at 1.2 V
.subckt weirlane_ctrl clk rst_n VDD VSS
rleak VDD VSS 1.2meg
.ends weirlane_ctrl
