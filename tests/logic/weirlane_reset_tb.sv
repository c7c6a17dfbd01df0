`timescale 1ns / 1ps

module weirlane_reset_tb;

  localparam PLANT = "tests/cases/logic_plant";
  localparam int CYCLES = 1000;

  logic clk = 1'b0;
  logic clk_fine = 1'b0;
  logic en;
  logic up, high, low;

  logic [63:0] coarse;
  logic [31:0] fine_array;
  logic        ready, burst, main_en, awake;

  weirlane_ctrl dut (
    .clk, .clk_fine, .rst_n(en), .up, .high, .low,
    .coarse, .fine_array, .ready, .burst, .main_en, .awake);

  real         vout;
  logic [63:0] model_coarse;
  logic [31:0] model_fine;
  logic        model_ready, model_burst, model_main_en, model_up, model_high, model_low;

  weirlane_model #(.TABLES(PLANT)) model (
    .clk_fast(clk), .clk_fine, .en, .range_code(2'b11), .vref(0.9), .load_current(1.0e-3),
    .vout, .ready(model_ready), .burst(model_burst),
    .offset_main(0.0), .offset_high(0.0), .offset_low(0.0),
    .coarse(model_coarse), .fine(model_fine), .main_en(model_main_en),
    .up(model_up), .high(model_high), .low(model_low));

  always #2 clk = !clk;
  always @(posedge clk) clk_fine <= #0.05 !clk_fine;

  // unknown bits by output, counted from the moment EN falls
  localparam int OUTPUTS = 15;

  bit    after_reset = 0;
  int    unknown_samples[OUTPUTS];
  string names[OUTPUTS] = '{
    "weirlane_ctrl.coarse", "weirlane_ctrl.fine_array", "weirlane_ctrl.ready",
    "weirlane_ctrl.burst", "weirlane_ctrl.main_en", "weirlane_ctrl.awake", "weirlane_model.vout",
    "weirlane_model.coarse", "weirlane_model.fine", "weirlane_model.ready",
    "weirlane_model.burst", "weirlane_model.main_en", "weirlane_model.up",
    "weirlane_model.high", "weirlane_model.low"};

  // Icarus misreads $isunknown on wide vectors, so the reduction is used
  function automatic bit unknown(input logic [63:0] bits);
    return ^bits === 1'bx;
  endfunction

  task automatic sample();
    bit flags[OUTPUTS];
    flags[0]  = unknown(coarse);
    flags[1]  = unknown(64'(fine_array));
    flags[2]  = unknown(64'(ready));
    flags[3]  = unknown(64'(burst));
    flags[4]  = unknown(64'(main_en));
    flags[5]  = unknown(64'(awake));
    flags[6]  = vout != vout;
    flags[7]  = unknown(model_coarse);
    flags[8]  = unknown(64'(model_fine));
    flags[9]  = unknown(64'(model_ready));
    flags[10] = unknown(64'(model_burst));
    flags[11] = unknown(64'(model_main_en));
    flags[12] = unknown(64'(model_up));
    flags[13] = unknown(64'(model_high));
    flags[14] = unknown(64'(model_low));
    foreach (flags[k])
      if (flags[k])
        unknown_samples[k]++;
  endtask

  always @(posedge clk) if (after_reset) begin #0.5 sample(); end
  always @(negedge clk) if (after_reset) begin #0.5 sample(); end

  // The comparators are unpowered while EN is low, so their outputs are
  // unknown there. Afterwards they follow a 16-bit LFSR from a fixed seed.
  logic [15:0] lfsr = 16'hace1;

  task automatic shift();
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  endtask

  initial begin
    int unknown_outputs;

    up   = 1'bx;
    high = 1'bx;
    low  = 1'bx;
    #0.7 en = 1'b0;
    #0.3 after_reset = 1'b1;
    sample();
    repeat (20) @(posedge clk);
    #1.3 en = 1'b1;

    repeat (CYCLES) begin
      @(posedge clk);
      #0.3;
      shift();
      up   = lfsr[0];
      high = lfsr[7:4] == 4'd0;
      low  = lfsr[11:8] == 4'd0 && !high;
    end

    // once more through power-down
    #1.0 en = 1'b0;
    repeat (10) @(posedge clk);
    #1.3 en = 1'b1;
    repeat (200) @(posedge clk);
    #1.0;

    unknown_outputs = 0;
    foreach (unknown_samples[k])
      if (unknown_samples[k] > 0) begin
        unknown_outputs++;
        $display("unknown  %s in %0d samples", names[k], unknown_samples[k]);
      end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
