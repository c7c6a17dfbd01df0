* a cell with no subcircuit, so ngspice fails
.subckt weirlane_ctrl clk rst_n VDD VSS
xmissing clk rst_n VDD VSS nokit_inv_1
.ends weirlane_ctrl
