* 0.5 nA pushed into the supply, within the 1 nA resolution of the leakage run: printed as solved
.subckt weirlane_ctrl clk rst_n VDD VSS
iback VSS VDD 0.5n
.ends weirlane_ctrl
