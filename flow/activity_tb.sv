`timescale 1ns / 10ps

module activity_tb;

  // VOUT as an integrator around VREF, in mV
  localparam real UNIT_SLEW = 0.06;  // mV per ns for one fine unit above the load, 60 uA into 1 nF
  localparam real LOAD = 16.7;       // 1 mA in fine units of 60 uA
  localparam real WINDOW = 20.0;
  localparam int  SETTLE_CYCLES = 200;
  localparam int  RECORD_CYCLES = 1000;

  logic clk = 1'b0;
  logic clk_fine = 1'b0;
  logic rst_n = 1'b0;
  logic up = 1'b0;
  logic high = 1'b0;
  logic low = 1'b0;
  logic [63:0] coarse;
  logic [31:0] fine_array;
  logic ready, burst, main_en;
  real  vout = -700.0;

  weirlane_ctrl dut (
    .clk, .clk_fine, .rst_n, .up, .high, .low,
    .coarse, .fine_array, .ready, .burst, .main_en);

  always #2 clk = !clk;
  always @(posedge clk) clk_fine <= !clk_fine;

  // comparators decide 0.5 ns after the rising edge
  always @(posedge clk) begin
    vout = vout + UNIT_SLEW * 4.0 * (16 * $countones(coarse) + $countones(fine_array) - LOAD);
    #0.5;
    if (main_en)
      up = vout < 0.0;
    high = vout > WINDOW;
    low  = vout < -WINDOW;
  end

  int cycles = 0;
  int flips = 0;
  logic last_up = 1'b0;

  initial begin
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (2000) begin
      @(posedge clk);
      if (ready) break;
    end
    if (!ready) $fatal(1, "READY never rose");
    repeat (SETTLE_CYCLES) @(posedge clk);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    repeat (RECORD_CYCLES) begin
      @(posedge clk);
      cycles++;
      if (burst) $fatal(1, "burst in fine tuning at %0t", $time);
      if (up != last_up) flips++;
      last_up = up;
    end
    $dumpoff;
    $display("recorded_cycles = %0d", cycles);
    $display("up_changes = %0d", flips);
    $finish;
  end

endmodule
