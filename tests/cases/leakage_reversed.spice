* 1 uA pushed into the supply, which the leakage script must refuse
.subckt weirlane_ctrl clk rst_n VDD VSS
iback VSS VDD 1u
.ends weirlane_ctrl
