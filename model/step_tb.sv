`timescale 1ps/1fs

module step_tb #(
  parameter        TABLES = "model/tables",
  parameter        RECORD = "step.txt",
  parameter int    RECORD_PS = 50
);

  logic clk_fast = 1'b0;
  logic clk_fine = 1'b0;
  logic en = 1'b0;
  // VREF of benches/lane.spice, and the output that benches/step.sp charges 15 mV above it
  localparam real VREF = 0.9;
  localparam real VOUT_START = VREF + 0.015;
  real  vref = VREF;
  real  load_current = 1.0e-3;
  real  vout;
  logic ready, burst, main_en, up, high, low;
  logic [63:0] coarse;
  logic [31:0] fine;

  weirlane_model #(.TABLES(TABLES), .VOUT_START(VOUT_START)) dut (
    .clk_fast, .clk_fine, .en, .range_code(2'b11), .vref, .load_current, .vout, .ready, .burst,
    .offset_main(0.0), .offset_high(0.0), .offset_low(0.0),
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

  initial #1050 en = 1'b1;

  // load of benches/step.sp
  function automatic real load_at(input real t);
    if (t < 0.85e-6) return 1.0e-3;
    if (t < 0.95e-6) return 1.0e-3 + 5.0e-3 * (t - 0.85e-6) / 100.0e-9;
    if (t < 1.75e-6) return 6.0e-3;
    if (t < 1.85e-6) return 6.0e-3 - 5.0e-3 * (t - 1.75e-6) / 100.0e-9;
    return 1.0e-3;
  endfunction

  always #10 load_current = load_at($realtime * 1.0e-12);

  // record: time, VOUT, VREF, BURST and READY at VIN levels
  int record;

  initial begin
    record = $fopen(RECORD, "w");
    if (record == 0) begin
      $display("error: cannot write %s", RECORD);
      $fatal(1);
    end
    $fwrite(record, "# time vout vref burst ready\n");
    while ($realtime <= 1.95e6) begin
      $fwrite(record, "%.6e %.7e %.7e %.3f %.3f\n", $realtime * 1.0e-12, vout, vref,
              burst ? dut.vin : 0.0, ready ? dut.vin : 0.0);
      #(RECORD_PS);
    end
    $fclose(record);
    $display("vin = %.4f", dut.vin);
    $finish;
  end

endmodule
