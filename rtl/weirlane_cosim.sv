module weirlane_cosim (
  input  logic [5:0]  inputs,
  output logic [24:0] outputs_a,
  output logic [24:0] outputs_b,
  output logic [24:0] outputs_c,
  output logic [24:0] outputs_d
);

  logic [63:0] coarse;
  logic [31:0] fine_array;
  logic        ready, burst, main_en, awake;
  logic [99:0] listed;

  weirlane_ctrl controller (
    .clk       (inputs[5]),
    .clk_fine  (inputs[4]),
    .rst_n     (inputs[3]),
    .up        (inputs[2]),
    .high      (inputs[1]),
    .low       (inputs[0]),
    .coarse,
    .fine_array,
    .ready,
    .burst,
    .main_en,
    .awake
  );

  // instance node k (c0..c63, f0..f31, ready, burst, main_en, awake) is bit 99 - k
  always_comb begin
    for (int i = 0; i < 64; i++)
      listed[99 - i] = coarse[i];
    for (int i = 0; i < 32; i++)
      listed[35 - i] = fine_array[i];
    listed[3] = ready;
    listed[2] = burst;
    listed[1] = main_en;
    listed[0] = awake;
  end

  // The ngspice shim addresses port bits with an int shift and cannot take a
  // port over 32 bits, and Verilator sorts ports by C type. Four ports of 17
  // to 32 bits share one type, so they keep this order, most significant bit
  // first, like the single input vector.
  assign outputs_a = listed[99:75];
  assign outputs_b = listed[74:50];
  assign outputs_c = listed[49:25];
  assign outputs_d = listed[24:0];

endmodule
