module weirlane_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef OPENROAD_CLKGATE
  // the stock flow maps this to the kit's integrated clock gate
  OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule

module weirlane_clock_hold (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  // The gate holds its clock high while shut. Its enable may rise at any
  // time, but must fall only while clk is high, or the falling enable makes
  // a rising edge of its own.
`ifdef WEIRLANE_KIT_CELLS
  // one OR cell on the clock, which synthesis would otherwise fold into the enable logic
  sg13g2_or2_1 gate (.A(clk), .B(!enable), .X(gated_clk));
`else
  assign gated_clk = clk | !enable;
`endif

endmodule

module weirlane_isolate (
  input  logic signal,
  input  logic enable,
  output logic isolated
);

  // A signal that toggles often reaches a wide cone only while it is needed
  // there. Synthesis would otherwise fold the AND into the cone and fan the
  // signal out to all of it.
`ifdef WEIRLANE_KIT_CELLS
  sg13g2_and2_1 gate (.A(signal), .B(enable), .X(isolated));
`else
  assign isolated = signal & enable;
`endif

endmodule
