`timescale 1ps/1fs

module record_tb #(
  parameter        TABLES = "model/tables",
  parameter        LOG = "record.txt",
  parameter        SCENARIO = "steady",
  parameter real   VREF = 0.9,
  parameter int    RANGE = 3,
  parameter real   LOAD = 4.0e-3,
  parameter real   OFFSET_MAIN = 0.0,
  parameter real   OFFSET_HIGH = 0.0,
  parameter real   OFFSET_LOW = 0.0,
  parameter real   SETTLE_US = 10.0,
  parameter real   RECORD_US = 100.0,
  parameter int    SEED = 1
);

  logic clk_fast = 1'b0;
  logic clk_fine = 1'b0;
  logic en = 1'b0;
  real  vref = VREF;
  real  load_current = 1.0e-3;
  real  vout;
  logic ready, burst, main_en, up, high, low;
  logic [63:0] coarse;
  logic [31:0] fine;

  weirlane_model #(.TABLES(TABLES)) dut (
    .clk_fast, .clk_fine, .en, .range_code(2'(RANGE)), .vref, .load_current, .vout, .ready,
    .burst, .offset_main(OFFSET_MAIN), .offset_high(OFFSET_HIGH), .offset_low(OFFSET_LOW),
    .coarse, .fine, .main_en, .up, .high, .low
  );

  // clocks as in benches/lane.spice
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

  // event log
  int log_file;
  real window_low, window_high;

  initial begin
    log_file = $fopen(LOG, "w");
    if (log_file == 0) begin
      $display("error: cannot write %s", LOG);
      $fatal(1);
    end
    $fwrite(log_file, "# record_tb %s load %g offsets %g %g %g vref %g range %0d seed %0d\n",
            SCENARIO, LOAD, OFFSET_MAIN, OFFSET_HIGH, OFFSET_LOW, VREF, RANGE, SEED);
  end

  always @(en)
    $fwrite(log_file, "en %.6e %0d\n", $realtime * 1.0e-12, en);

  always @(posedge ready)
    $fwrite(log_file, "ready %.6e\n", $realtime * 1.0e-12);

  always @(posedge burst)
    $fwrite(log_file, "burst %.6e\n", $realtime * 1.0e-12);

  // captured UP as the controller sees it, once per main comparator decision
  logic up_seen;

  always @(negedge dut.clk)
    if (main_en && ready && up !== up_seen) begin
      up_seen = up;
      $fwrite(log_file, "reversal %.6e %0d\n", $realtime * 1.0e-12, up);
    end

  // VOUT extremes over each microsecond
  initial begin
    window_low = 10.0;
    window_high = -10.0;
    forever begin
      #20;
      if (vout < window_low) window_low = vout;
      if (vout > window_high) window_high = vout;
      if ($time % 1000000 == 0) begin
        $fwrite(log_file, "window %.6e %.6e %.6e %0d %.6e\n", $realtime * 1.0e-12, window_low,
                window_high, en, load_current);
        window_low = 10.0;
        window_high = -10.0;
      end
    end
  end

  // load ramp of 100 ns between two levels
  task automatic ramp_load(input real target);
    real start;
    start = load_current;
    $fwrite(log_file, "edge %.6e %.6e %.6e\n", $realtime * 1.0e-12, start, target);
    for (int i = 1; i <= 100; i++) begin
      #1000;
      load_current = start + (target - start) * i / 100.0;
    end
  endtask

  int seed = SEED;

  function automatic int draw(input int low_value, input int high_value);
    return low_value + ($unsigned($random(seed)) % (high_value - low_value + 1));
  endfunction

  // scenarios: traffic toggles EN with load bursts, steady holds one load and its offsets
  initial begin
    #10050;
    if (SCENARIO == "traffic") begin
      // parked 2 to 20 us, then active 20 to 60 us with a new load level every 2 to 10 us
      while ($realtime < RECORD_US * 1.0e6) begin
        load_current = 1.0e-3;
        en = 1'b1;
        repeat (draw(4, 12)) begin
          #(draw(2000, 10000) * 1000);
          ramp_load(draw(1, 8) * 1.0e-3);
        end
        #(draw(1000, 5000) * 1000);
        en = 1'b0;
        #(draw(2000, 20000) * 1000);
      end
    end else begin
      load_current = LOAD;
      en = 1'b1;
      #((SETTLE_US + RECORD_US) * 1.0e6);
    end
    $fwrite(log_file, "end %.6e\n", $realtime * 1.0e-12);
    $fclose(log_file);
    $finish;
  end

endmodule
