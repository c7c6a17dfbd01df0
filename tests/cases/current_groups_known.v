// hand-written netlist with one cell or more of every current group
module weirlane_ctrl (clk, clk_fine, rst_n, up, high, low, main_en, coarse);
  input clk, clk_fine, rst_n, up, high, low;
  output main_en, coarse;
  wire state, fine_hold, busy_enable, busy_clk, busy_leaf, fine_clk, group_enable;
  wire group_clk, bit_enable, bit_clk, fine_next, fine, shared, up_isolated, coarse_next;
  sg13g2_nand2_1 _01_ (.A(clk_fine), .B(state), .Y(main_en));
  sg13g2_and2_1 _02_ (.A(main_en), .B(state), .X(fine_hold));
  sg13g2_or2_1 _03_ (.A(high), .B(low), .X(busy_enable));
  sg13g2_lgcp_1 \busy_gate.gate.latch  (.CLK(clk), .GATE(busy_enable), .GCLK(busy_clk));
  sg13g2_buf_2 clkbuf_0_busy_clk (.A(busy_clk), .X(busy_leaf));
  sg13g2_dfrbpq_1 \state$_DFF_PN0_  (.CLK(busy_leaf), .D(coarse_next), .RESET_B(rst_n), .Q(state));
  sg13g2_or2_1 \fine_gate.gate  (.A(clk), .B(fine_hold), .X(fine_clk));
  sg13g2_or2_1 \fine_group[0].gate.gate  (.A(fine_clk), .B(group_enable), .X(group_clk));
  sg13g2_inv_1 _05_ (.A(fine), .Y(group_enable));
  sg13g2_or2_1 \fine_group[0].fine_bit[0].gate.gate  (.A(group_clk), .B(bit_enable), .X(bit_clk));
  sg13g2_buf_1 _06_ (.A(fine), .X(bit_enable));
  sg13g2_and2_1 \fine_step[0].up_gate.gate  (.A(up), .B(fine), .X(up_isolated));
  sg13g2_xor2_1 _07_ (.A(up_isolated), .B(shared), .X(fine_next));
  sg13g2_dfrbpq_1 \fine_group[0].fine_bit[0].stored$_DFF_PN0_  (.CLK(bit_clk), .D(fine_next), .RESET_B(rst_n), .Q(fine));
  sg13g2_dfrbpq_1 \direction$_DFF_PN0_  (.CLK(fine_clk), .D(up), .RESET_B(rst_n), .Q(coarse));
  sg13g2_buf_1 _08_ (.A(state), .X(shared));
  sg13g2_xnor2_1 _09_ (.A(shared), .B(state), .Y(coarse_next));
endmodule
