// hand-written routed netlist with a plain and two escaped cell names
module weirlane_ctrl (clk, up, main_en);
  input clk, up;
  output main_en;
  wire fine_clk, \fine_view[1].direction_gate.isolated ;
  sg13g2_nand2_1 _01_ (.A(up), .B(clk), .Y(main_en));
  sg13g2_or2_1 \fine_gate.gate  (.A(clk), .B(up), .X(fine_clk));
  sg13g2_and2_1 \fine_view[1].direction_gate.gate  (.A(fine_clk), .B(up),
    .X(\fine_view[1].direction_gate.isolated ));
endmodule
