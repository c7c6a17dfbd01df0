`timescale 1ps/1fs

module fine_record_tb #(
  parameter        TABLES = "model/tables",
  parameter        RECORD = "fine_record.txt",
  parameter int    CYCLES = 3200
);

  logic clk_fast = 1'b0;
  logic clk_fine = 1'b0;
  logic en = 1'b0;
  real  vout;
  logic ready, burst, main_en, up, high, low;
  logic [63:0] coarse;
  logic [31:0] fine;

  weirlane_model #(.TABLES(TABLES)) dut (
    .clk_fast, .clk_fine, .en, .range_code(2'b11), .vref(0.9), .load_current(1.0e-3), .vout,
    .ready, .burst, .offset_main(0.0), .offset_high(0.0), .offset_low(0.0),
    .coarse, .fine, .main_en, .up, .high, .low
  );

  // clocks of benches/lane.spice, first rising edges at 1 ns
  initial begin
    #1025;
    forever begin
      clk_fast = 1'b1;
      #2000 clk_fast = 1'b0;
      #2000;
    end
  end

  initial begin
    #1025;
    forever begin
      clk_fine = 1'b1;
      #4000 clk_fine = 1'b0;
      #4000;
    end
  end

  // EN rises while CLK_FAST is low, so the gated clock starts on a whole period
  initial #12000 en = 1'b1;

  // one line a CLK_FAST cycle: the CLK_FINE level that the rising edge takes, then the comparator
  // outputs and the controller's outputs at the falling edge after it
  int record;
  logic taken_fine;

  initial begin
    record = $fopen(RECORD, "w");
    if (record == 0) $fatal(1, "cannot write %s", RECORD);
    @(posedge en);
    repeat (CYCLES) begin
      @(posedge clk_fast);
      taken_fine = dut.controller.clk_fine;
      @(negedge clk_fast);
      $fwrite(record, "%b %b %b %b %h %h %b %b %b %b\n", taken_fine, dut.up, dut.high, dut.low,
              dut.controller.coarse, dut.controller.fine_array, ready, burst, main_en,
              dut.controller.awake);
    end
    $fclose(record);
    $display("recorded_cycles = %0d", CYCLES);
    $finish;
  end

endmodule
