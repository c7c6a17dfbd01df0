`timescale 1ns / 1ps

module activity_tb #(
  parameter        RECORD = "fine_record.txt",
  parameter        VCD = "activity.vcd",
  parameter        SDF = "",
  parameter int    SETTLE_CYCLES = 256,
  parameter int    DUMP_CYCLES = 2048
);

  logic clk = 1'b0;
  logic clk_fine = 1'b0;
  logic rst_n = 1'b0;
  logic up = 1'b0;
  logic high = 1'b0;
  logic low = 1'b0;
  logic [63:0] coarse;
  logic [31:0] fine_array;
  logic ready, burst, main_en, awake;

  weirlane_ctrl dut (
    .clk, .clk_fine, .rst_n, .up, .high, .low,
    .coarse, .fine_array, .ready, .burst, .main_en, .awake);

  always #2 clk = !clk;

  // one recorded cycle: the CLK_FINE level that its rising edge takes, then the comparator outputs
  // and the controller's outputs at its falling edge
  logic        record_fine, record_up, record_high, record_low;
  logic [63:0] record_coarse;
  logic [31:0] record_fine_array;
  logic        record_ready, record_burst, record_main_en, record_awake;
  logic [99:0] expected;
  logic [2:0]  decided;

  function automatic int read_cycle(input int handle);
    return $fscanf(handle, "%b %b %b %b %h %h %b %b %b %b\n", record_fine, record_up, record_high,
                   record_low, record_coarse, record_fine_array, record_ready, record_burst,
                   record_main_en, record_awake);
  endfunction

  int record, fields, cycle, ready_cycle, dumped, mismatches, up_changes;
  logic last_up;

  // delays of the routed netlist, where the replay runs on them
  initial if (SDF != "") $sdf_annotate(SDF, dut);

  // The record starts at the first falling edge after EN, so the reset is released in a low
  // phase with one rising edge to go, as in the model. After each rising edge CLK_FINE changes at
  // 0.3 ns, as the flow's hold repair delays it behind the clock tree, and the comparator outputs
  // at 0.6 ns, where their latches take a decision. The outputs are compared 0.4 ns before the next
  // rising edge, by which the constraints require them to have settled.
  initial begin
    record = $fopen(RECORD, "r");
    if (record == 0) $fatal(1, "cannot read %s", RECORD);
    cycle = 0;
    ready_cycle = -1;
    dumped = 0;
    mismatches = 0;
    up_changes = 0;
    last_up = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    fields = read_cycle(record);
    clk_fine = record_fine;
    while (fields == 10) begin
      @(posedge clk);
      expected = {record_coarse, record_fine_array, record_ready, record_burst, record_main_en,
                  record_awake};
      decided = {record_up, record_high, record_low};
      fields = read_cycle(record);
      #0.3 if (fields == 10) clk_fine = record_fine;
      #0.3 {up, high, low} = decided;

      #3.0;
      if ({coarse, fine_array, ready, burst, main_en, awake} !== expected) begin
        if (mismatches < 5)
          $display("mismatch at cycle %0d: coarse %h fine %h ready %b burst %b main_en %b awake %b",
                   cycle, coarse, fine_array, ready, burst, main_en, awake);
        mismatches++;
      end

      if (ready && ready_cycle < 0) ready_cycle = cycle;
      if (ready_cycle >= 0 && cycle == ready_cycle + SETTLE_CYCLES) begin
        $dumpfile(VCD);
        $dumpvars(0, dut);
      end
      if (ready_cycle >= 0 && cycle >= ready_cycle + SETTLE_CYCLES) begin
        if (burst) $fatal(1, "burst in fine tuning at cycle %0d", cycle);
        if (up != last_up) up_changes++;
        last_up = up;
        dumped++;
        if (dumped == DUMP_CYCLES) break;
      end
      cycle++;
    end

    // No $dumpoff: it writes every net as unknown, which OpenSTA counts as one more transition of
    // each net.
    $dumpflush;
    $fclose(record);
    $display("replayed_cycles = %0d", cycle);
    $display("ready_cycle = %0d", ready_cycle);
    $display("recorded_cycles = %0d", dumped);
    $display("up_changes = %0d", up_changes);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
