`timescale 1ns / 1ps

module weirlane_logic_tb;

  localparam int PROP = 2;
  localparam int BURST_CYCLES = 128;
  localparam int GUARD_STEPS = 32;
  localparam int WAKE_PERIOD = 8;
  localparam int TOP_CODE = 16 * 64 + 32;
  localparam     PLANT = "tests/cases/logic_plant";

  logic clk = 1'b0;
  logic clk_fine = 1'b0;
  logic en;
  logic up = 1'b0;
  logic high = 1'b0;
  logic low = 1'b0;

  logic [63:0] coarse;
  logic [31:0] fine_array;
  logic        ready, burst, main_en, awake;

  weirlane_ctrl #(.PROP(PROP)) dut (
    .clk, .clk_fine, .rst_n(en), .up, .high, .low,
    .coarse, .fine_array, .ready, .burst, .main_en, .awake);

  // CLK_FINE is CLK_FAST divided by two with rising edges aligned, and
  // changes just after the clock edge
  always #2 clk = !clk;
  always @(posedge clk) clk_fine <= #0.05 !clk_fine;

  // codes
  function automatic int clamp(input int value, input int top);
    return value < 0 ? 0 : value > top ? top : value;
  endfunction

  function automatic int coarse_units();
    return $countones(dut.coarse_bits);
  endfunction

  function automatic int fine_units();
    return $countones(dut.fine_stored);
  endfunction

  function automatic int code();
    return 16 * coarse_units() + fine_units();
  endfunction

  function automatic int array_code();
    return 16 * $countones(coarse) + $countones(fine_array);
  endfunction

  function automatic logic [63:0] thermometer(input int count);
    for (int i = 0; i < 64; i++)
      thermometer[i] = i < count;
  endfunction

  function automatic bit at_reset();
    return coarse === '0 && fine_array === '0 && ready === 1'b0 && burst === 1'b0
           && main_en === 1'b1 && awake === 1'b0;
  endfunction

  // one unit of the combined code in burst, FINE taking the step at the COARSE ends
  task automatic unit_step(input bit rise, inout int units, inout int fine_count,
                         output bit moved);
    moved = 1'b1;
    if (rise && units < 64)
      units++;
    else if (rise && fine_count < 32)
      fine_count = clamp(fine_count + 16, 32);
    else if (!rise && units > 0)
      units--;
    else if (!rise && fine_count > 0)
      fine_count = clamp(fine_count - 16, 32);
    else
      moved = 1'b0;
  endtask

  // results
  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok, input string detail = "");
    checks++;
    if (ok) begin
      $display("pass  %s", name);
    end else begin
      failures++;
      if (detail.len() > 0)
        $display("FAIL  %s (%s)", name, detail);
      else
        $display("FAIL  %s", name);
    end
  endtask

  // comparator bits and CLK_FINE as the controller takes them, just before
  // the rising edge
  // A fine step falls on the edge after a cycle in which CLK_FINE is high,
  // which is the edge where CLK_FINE falls.
  bit cap_up, cap_high, cap_low, cap_fine;

  // gated clock pulses of one rising edge
  // The gated clocks rise in the same time step as clk, so the counts are
  // cleared on the falling edge.
  int group_pulses[4];
  int bit_pulses[32];
  int coarse_pulses = 0;

  always @(negedge clk) begin
    for (int group = 0; group < 4; group++)
      group_pulses[group] = 0;
    for (int index = 0; index < 32; index++)
      bit_pulses[index] = 0;
    coarse_pulses = 0;
    #1.9;
    cap_up   = up;
    cap_high = high;
    cap_low  = low;
    cap_fine = clk_fine;
  end

  for (genvar group = 0; group < 4; group++) begin : group_watch
    always @(posedge dut.fine_group_clk[group]) group_pulses[group]++;

    for (genvar index = 0; index < 8; index++) begin : bit_watch
      always @(posedge dut.fine_group[group].fine_bit[index].bit_clk) bit_pulses[8 * group + index]++;
    end
  end

  always @(posedge dut.coarse_clk) coarse_pulses++;

  // rule monitor
  // The phase is followed from EN and BURST alone. Every rising edge is
  // judged from the codes before and after it and the bits captured on the
  // falling edge before it.
  typedef enum {OFF, WAKE, BURST, FINE} phase_t;

  phase_t phase = OFF;
  bit     edge_up = 0;
  int     wake_edges = 0;
  int     last_wake_rise = 0;
  int     burst_period = 0;
  int     burst_codes[BURST_CYCLES];
  int     step_count = 0;
  bit     excursion = 0;
  int     guard_steps = 0;
  bit     first_guard = 0;
  bit     ready_due = 0;

  // violations and coverage by rule
  int wake_errors = 0, wake_units = 0, wake_fine_clocks = 0;
  int wake_rollback_errors = 0, wake_rollbacks = 0;
  int burst_length_errors = 0, bursts_ended = 0;
  int burst_step_errors = 0, burst_steps = 0, burst_fine_steps = 0, burst_saturated = 0;
  int hold_errors = 0, holds = 0;
  int rollback_errors = 0, rollbacks = 0, odd_rollbacks = 0;
  int boost_errors = 0, boosts = 0;
  int average_errors = 0, averages = 0;
  string average_detail = "";
  int guard_exits_ignored = 0, guard_lengths = 0;
  int tune_exit_errors = 0, tune_exits = 0;
  int fine_step_errors = 0, fine_steps = 0, quiet_errors = 0;
  int carries_up = 0, carries_down = 0, fine_saturated_top = 0, fine_saturated_bottom = 0;
  int prop_errors = 0;
  int ready_errors = 0, ready_rises = 0;
  string ready_detail = "";
  int gating_errors = 0, gated_steps = 0, group_pulses_total = 0, coarse_carry_pulses = 0;
  int bit_pulses_total = 0;
  string gating_detail = "";
  int main_rate_errors = 0, main_fast_periods = 0, main_slow_periods = 0;
  int main_en_glitches = 0, main_en_changes = 0;

  always @(posedge en) begin
    phase          = WAKE;
    wake_edges     = 0;
    last_wake_rise = 0;
    first_guard    = 1'b1;
    ready_due      = 1'b0;
  end

  always @(negedge en) phase = OFF;

  always @(posedge clk) begin : rules
    int     coarse_before, fine_before, code_before, array_before, pulses;
    int     coarse_after, fine_after, code_after, expected_units, expected_fine, rollback;
    int     allowed, low_edge, high_edge, sum, average;
    bit     burst_before, ready_before, rise, outside, step, moved, wanted;
    phase_t phase_before;

    phase_before  = phase;
    burst_before  = burst;
    ready_before  = ready;
    coarse_before = coarse_units();
    fine_before   = fine_units();
    code_before   = code();
    array_before  = array_code();
    rise          = cap_up;
    outside       = cap_high || cap_low;
    step          = cap_fine;
    edge_up       = cap_up;

    #0.1;
    coarse_after = coarse_units();
    fine_after   = fine_units();
    code_after   = code();

    if (phase_before == OFF || en !== 1'b1) begin
      // nothing to judge
    end else if (phase_before == WAKE) begin
      wake_edges++;
      wake_fine_clocks += group_pulses[0] + group_pulses[1] + group_pulses[2] + group_pulses[3];
      if (burst) begin
        // LOW released, or VOUT not below the window at release
        wake_rollbacks++;
        if (coarse_after != coarse_before - coarse_before / 2 || fine_after != 0)
          wake_rollback_errors++;
        phase        = BURST;
        burst_period = 0;
        step_count   = 0;
        excursion    = 1'b0;
      end else if (code_after != code_before) begin
        wake_units++;
        if (coarse_after != coarse_before + 1 || fine_after != 0
            || (last_wake_rise == 0 ? wake_edges > 3 : wake_edges - last_wake_rise != WAKE_PERIOD))
          wake_errors++;
        last_wake_rise = wake_edges;
      end else if (coarse_before < 64 && cap_low
                   && (last_wake_rise == 0 ? wake_edges >= 3 : wake_edges - last_wake_rise >= WAKE_PERIOD)) begin
        wake_errors++;
      end
    end else if (phase_before == BURST) begin
      burst_codes[burst_period] = array_before;
      if (burst_period == BURST_CYCLES - 1) begin
        // last cycle: the code settles on the average of the 64 before the last two
        if (burst) begin
          burst_length_errors++;
        end else begin
          bursts_ended++;
          sum = 0;
          for (int period = BURST_CYCLES - 66; period < BURST_CYCLES - 2; period++)
            sum += burst_codes[period];
          average = sum / 64;
          averages++;
          if (code_after != average
              || (average >= 8 && average < 16 * 64 + 24 && (fine_after < 8 || fine_after > 23))) begin
            average_errors++;
            $sformat(average_detail, "average %0d, settled on %0d + %0d", average,
                     16 * coarse_after, fine_after);
          end
        end
        phase       = FINE;
        guard_steps = 0;
      end else if (!burst) begin
        burst_length_errors++;
        phase       = FINE;
        guard_steps = 0;
      end else begin
        expected_units = coarse_before;
        expected_fine  = fine_before;
        if (outside) begin
          unit_step(rise, expected_units, expected_fine, moved);
          burst_steps++;
          if (!moved)
            burst_saturated++;
          else if (coarse_before == expected_units)
            burst_fine_steps++;
          if (moved)
            step_count += rise ? 1 : -1;
          excursion = 1'b1;
          if (expected_units != coarse_after || expected_fine != fine_after)
            burst_step_errors++;
        end else if (excursion) begin
          rollback = -((step_count + (step_count < 0 ? -1 : 1)) / 2);
          rollbacks++;
          if (step_count % 2 != 0)
            odd_rollbacks++;
          repeat (rollback < 0 ? -rollback : rollback)
            unit_step(rollback > 0, expected_units, expected_fine, moved);
          if (expected_units != coarse_after || expected_fine != fine_after)
            rollback_errors++;
          step_count = 0;
          excursion  = 1'b0;
        end else begin
          holds++;
          if (code_after != code_before)
            hold_errors++;
        end
        burst_period++;
      end
    end else begin
      // guard and fine tuning
      if (burst) begin
        tune_exits++;
        if (guard_steps < GUARD_STEPS || !outside)
          tune_exit_errors++;
        expected_units = coarse_before;
        expected_fine  = fine_before;
        unit_step(rise, expected_units, expected_fine, moved);
        if (expected_units != coarse_after || expected_fine != fine_after)
          burst_step_errors++;
        step_count   = moved ? (rise ? 1 : -1) : 0;
        excursion    = 1'b1;
        phase        = BURST;
        burst_period = 0;
      end else begin
        if (outside && guard_steps >= GUARD_STEPS)
          tune_exit_errors++;
        if (outside && guard_steps < GUARD_STEPS)
          guard_exits_ignored++;

        if (step) begin
          fine_steps++;
          expected_units = coarse_before;
          expected_fine  = fine_before + (rise ? 1 : -1);
          if (expected_fine > 32 && coarse_before < 64) begin
            expected_units++;
            expected_fine = 17;
            carries_up++;
          end else if (expected_fine < 0 && coarse_before > 0) begin
            expected_units--;
            expected_fine = 15;
            carries_down++;
          end else if (expected_fine > 32) begin
            expected_fine = 32;
            fine_saturated_top++;
          end else if (expected_fine < 0) begin
            expected_fine = 0;
            fine_saturated_bottom++;
          end
          if (expected_units != coarse_after || expected_fine != fine_after)
            fine_step_errors++;
          if ($countones(fine_array) != clamp(fine_after + (rise ? PROP : -PROP), 32)
              || $countones(coarse) != coarse_after)
            prop_errors++;

          guard_steps++;
          if (guard_steps == GUARD_STEPS) begin
            guard_lengths++;
            if (first_guard)
              ready_due = 1'b1;
            first_guard = 1'b0;
          end

          // clock gating: the bit of FINE that changes, the gap bit while rising and the top bit
          // while falling, or the half that a carry rewrites at its ends, with its groups and a
          // coarse pulse where a carry could come
          gated_steps++;
          low_edge  = fine_before == 0 ? 0 : (fine_before - 1) / 8;
          high_edge = fine_before == 32 ? 3 : fine_before / 8;
          allowed   = 1 << (rise ? high_edge : low_edge);
          if (fine_before == 32)
            allowed = 4'b1100;
          if (fine_before == 0)
            allowed = 4'b0011;
          pulses = 0;
          for (int group = 0; group < 4; group++) begin
            pulses += group_pulses[group];
            if (group_pulses[group] != (allowed[group] ? 1 : 0))
              gating_errors++;
          end
          group_pulses_total += pulses;
          for (int index = 0; index < 32; index++) begin
            if (fine_before == 32)
              wanted = index >= 16;
            else if (fine_before == 0)
              wanted = index < 16;
            else
              wanted = index == (rise ? fine_before : fine_before - 1);
            if (bit_pulses[index] != (wanted ? 1 : 0))
              gating_errors++;
            bit_pulses_total += bit_pulses[index];
          end
          if (coarse_pulses > 0 && fine_before != 0 && fine_before != 32)
            gating_errors++;
          if (coarse_pulses > 0)
            coarse_carry_pulses++;
          if (gating_errors > 0 && gating_detail.len() == 0)
            $sformat(gating_detail, "FINE %0d, group pulses %0d %0d %0d %0d, coarse %0d",
                     fine_before, group_pulses[0], group_pulses[1], group_pulses[2],
                     group_pulses[3], coarse_pulses);
        end else begin
          if (code_after != code_before)
            quiet_errors++;
          pulses = coarse_pulses;
          for (int group = 0; group < 4; group++)
            pulses += group_pulses[group];
          for (int index = 0; index < 32; index++)
            pulses += bit_pulses[index];
          if (pulses > 0)
            gating_errors++;
        end
      end
    end

    // READY
    if (phase_before != OFF && en === 1'b1) begin
      if (ready !== ready_due) begin
        ready_errors++;
        if (ready_detail.len() == 0)
          $sformat(ready_detail, "READY %b at %.1f ns, %0d fine steps into the guard", ready,
                   $realtime, guard_steps);
      end
      if (!ready_before && ready)
        ready_rises++;
    end
  end

  // mid-period samples
  // In burst the array sees one coarse unit more while the UP decided for
  // the last edge is high, and FINE without the proportional term.
  int bubbles = 0;

  always @(negedge clk) begin : mid_period
    phase_t phase_now;
    #0.5;
    phase_now = phase;
    if (coarse !== thermometer($countones(coarse))
        || fine_array !== 32'(thermometer($countones(fine_array))))
      bubbles++;
    if (en === 1'b1 && phase_now == BURST) begin
      boosts++;
      if ($countones(coarse) != coarse_units() + (edge_up && coarse_units() < 64 ? 1 : 0)
          || fine_array !== dut.fine)
        boost_errors++;
    end
    if (en === 1'b1 && phase_now != OFF) begin
      if (phase_now == WAKE || phase_now == BURST) begin
        main_fast_periods++;
        if (main_en !== 1'b1)
          main_rate_errors++;
      end else begin
        // the main comparator decides only on the edge before each fine step
        main_slow_periods++;
        if (main_en !== !clk_fine)
          main_rate_errors++;
      end
    end
  end

  // main_en comes from registers and CLK_FINE and changes just after a
  // rising edge
  always @(main_en)
    if (en === 1'b1) begin
      main_en_changes++;
      if (clk !== 1'b1)
        main_en_glitches++;
    end

  // model of the macro in closed loop
  logic        model_en;
  real         vref = 0.9;
  real         load = 1.0e-3;
  real         vout;
  logic [63:0] model_coarse;
  logic [31:0] model_fine;
  logic        model_ready, model_burst, model_main_en, model_up, model_high, model_low;

  weirlane_model #(.TABLES(PLANT)) model (
    .clk_fast(clk), .clk_fine, .en(model_en), .range_code(2'b11), .vref, .load_current(load),
    .vout, .ready(model_ready), .burst(model_burst),
    .offset_main(0.0), .offset_high(0.0), .offset_low(0.0),
    .coarse(model_coarse), .fine(model_fine), .main_en(model_main_en),
    .up(model_up), .high(model_high), .low(model_low));

  function automatic bit model_at_reset();
    return model_coarse === '0 && model_fine === '0 && model_ready === 1'b0
           && model_burst === 1'b0 && model_main_en === 1'b1;
  endfunction

  // model rule monitor, from its outputs alone
  // The codes reach the model's units 0.35 ns after the edge, so they are
  // read 0.5 ns after it.
  bit     model_cap_up, model_cap_low, model_cap_step;
  phase_t model_phase = OFF;
  int     model_wake_edges = 0, model_last_rise = 0, model_burst_period = 0, model_guard_steps = 0;
  bit     model_first_guard = 0, model_ready_due = 0;
  int     model_wake_errors = 0, model_wake_units = 0, model_rollback_errors = 0;
  int     model_burst_errors = 0, model_bursts = 0, model_guard_errors = 0;
  int     model_ready_errors = 0, model_ready_rises = 0, model_rate_errors = 0;
  int     model_tune_bursts = 0;

  always @(negedge clk) begin
    #1.9;
    model_cap_up   = model_up;
    model_cap_low  = model_low;
    model_cap_step = clk_fine;
  end

  always @(posedge model_en) begin
    model_phase       = WAKE;
    model_wake_edges  = 0;
    model_last_rise   = 0;
    model_first_guard = 1'b1;
    model_ready_due   = 1'b0;
  end

  always @(negedge model_en) model_phase = OFF;

  always @(posedge clk) begin : model_rules
    int     units_before, units_after;
    bit     rise, step, ready_before;
    phase_t phase_before;

    phase_before = model_phase;
    ready_before = model_ready;
    units_before = $countones(model_coarse);
    rise         = model_cap_up;
    step         = model_cap_step;
    #0.5;
    units_after = $countones(model_coarse);

    if (phase_before == OFF || model_en !== 1'b1) begin
      // nothing to judge
    end else if (phase_before == WAKE) begin
      model_wake_edges++;
      if (model_burst) begin
        if (units_after != units_before - units_before / 2 + (rise && units_before < 64 ? 1 : 0)
            || model_fine != '0)
          model_rollback_errors++;
        model_phase        = BURST;
        model_burst_period = 0;
      end else if (units_after != units_before) begin
        model_wake_units++;
        if (units_after != units_before + 1 || model_fine != '0
            || (model_last_rise == 0 ? model_wake_edges > 3
                : model_wake_edges - model_last_rise != WAKE_PERIOD))
          model_wake_errors++;
        model_last_rise = model_wake_edges;
      end
    end else if (phase_before == BURST) begin
      model_burst_period++;
      if (model_burst_period == BURST_CYCLES) begin
        model_bursts++;
        if (model_burst)
          model_burst_errors++;
        model_phase       = FINE;
        model_guard_steps = 0;
      end else if (!model_burst) begin
        model_burst_errors++;
        model_phase       = FINE;
        model_guard_steps = 0;
      end
    end else begin
      if (model_burst) begin
        model_tune_bursts++;
        if (model_guard_steps < GUARD_STEPS)
          model_guard_errors++;
        model_phase        = BURST;
        model_burst_period = 0;
      end else if (step) begin
        model_guard_steps++;
        if (model_guard_steps == GUARD_STEPS) begin
          if (model_first_guard)
            model_ready_due = 1'b1;
          model_first_guard = 1'b0;
        end
      end
    end

    if (phase_before != OFF && model_en === 1'b1) begin
      if (model_ready !== model_ready_due)
        model_ready_errors++;
      if (model_ready && !ready_before)
        model_ready_rises++;
    end
  end

  always @(negedge clk) begin : model_rate
    #0.5;
    if (model_en === 1'b1 && model_phase != OFF)
      if ((model_phase == FINE ? !clk_fine : 1'b1) !== model_main_en)
        model_rate_errors++;
  end

  // sequencing
  // Inputs change 0.3 ns after a rising edge, are captured on the next
  // falling edge and act on the rising edge after it.
  task automatic tick(input int cycles = 1);
    repeat (cycles) @(posedge clk);
    #0.3;
  endtask

  task automatic drive(input bit rise, input bit above, input bit below);
    up   = rise;
    high = above;
    low  = below;
  endtask

  task automatic enable();
    @(posedge clk);
    #1.3 en = 1'b1;
  endtask

  task automatic disable_and_check(input string name);
    bit ok;
    @(posedge clk);
    #1.1 en = 1'b0;
    #0.5;
    ok = at_reset();
    tick(3);
    ok &= at_reset();
    check(name, ok, $sformatf("coarse %0d, fine %0d, ready %b, burst %b, main_en %b",
                              $countones(coarse), $countones(fine_array), ready, burst, main_en));
  endtask

  task automatic wait_burst(input bit level, input int limit);
    for (int cycle = 0; burst !== level && cycle < limit; cycle++)
      tick();
  endtask

  task automatic wait_ready(input int limit);
    for (int cycle = 0; ready !== 1'b1 && cycle < limit; cycle++)
      tick();
  endtask


  // cases in closed loop with the model
  // A constant 1 mA, a step to 6 mA in 100 ns in fine tuning, and EN
  // dropped in fine tuning and raised again.
  bit model_done = 0;

  task automatic model_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
    #0.6;
  endtask

  initial begin : model_cases
    int  cycle, bursts_before;
    real lowest, highest;
    bit  ok;

    #0.5 model_en = 1'b0;
    model_cycles(4);
    check("model: every controller output at its reset value while EN is low", model_at_reset());

    // EN rises while CLK_FAST is low, so the gated clock starts on a whole period
    @(negedge clk);
    #1.0 model_en = 1'b1;
    for (cycle = 0; !model_ready && cycle < 500; cycle++)
      model_cycles(1);
    check("model: READY within 2 us of EN at 1 mA", model_ready === 1'b1 && cycle < 500,
          $sformatf("%0d cycles", cycle));
    check("model: wake ramp of one coarse unit every 8 cycles into a burst",
          model_wake_units >= 2 && model_wake_errors == 0 && model_rollback_errors == 0,
          $sformatf("%0d units, %0d errors, %0d rollback errors", model_wake_units,
                    model_wake_errors, model_rollback_errors));

    // steady fine tuning
    bursts_before = model_bursts;
    lowest = 1.0e9;
    highest = -1.0e9;
    for (cycle = 0; cycle < 250; cycle++) begin
      model_cycles(1);
      lowest = vout < lowest ? vout : lowest;
      highest = vout > highest ? vout : highest;
    end
    check("model: no burst in 1 us of fine tuning at a constant 1 mA",
          !model_burst && model_tune_bursts == 0,
          $sformatf("VOUT %.1f to %.1f mV", lowest * 1.0e3, highest * 1.0e3));

    // load step
    for (cycle = 0; cycle < 25; cycle++) begin
      load = 1.0e-3 + 5.0e-3 * (cycle + 1) / 25.0;
      model_cycles(1);
    end
    for (cycle = 0; !model_burst && cycle < 50; cycle++)
      model_cycles(1);
    check("model: the step from 1 to 6 mA starts a burst after the guard", model_burst === 1'b1);
    for (cycle = 0; (model_burst || model_phase == BURST) && cycle < 1000; cycle++)
      model_cycles(1);
    model_cycles(200);
    check("model: READY holds through the burst and the loop returns to fine tuning",
          model_ready === 1'b1 && !model_burst);

    // power-down and a second wake
    @(posedge clk);
    #1.1 model_en = 1'b0;
    #1.0;
    ok = model_at_reset();
    model_cycles(3);
    check("model: EN dropped in fine tuning returns every controller output to reset",
          ok && model_at_reset());
    load = 1.0e-3;
    model_cycles(100);
    @(negedge clk);
    #1.0 model_en = 1'b1;
    for (cycle = 0; !model_ready && cycle < 500; cycle++)
      model_cycles(1);
    check("model: READY again after a second EN", model_ready === 1'b1);
    model_cycles(20);

    check("model: every burst lasts exactly 128 cycles", model_burst_errors == 0 && model_bursts >= 3,
          $sformatf("%0d errors in %0d bursts", model_burst_errors, model_bursts));
    check("model: no burst before the guard has run 32 CLK_FINE cycles", model_guard_errors == 0);
    check("model: READY rises at the end of the first guard and holds until EN falls",
          model_ready_errors == 0 && model_ready_rises == 2,
          $sformatf("%0d errors, %0d rises", model_ready_errors, model_ready_rises));
    check("model: MAIN_EN at 250 MHz in wake and burst, 125 MHz in guard and fine tuning",
          model_rate_errors == 0, $sformatf("%0d errors", model_rate_errors));
    model_done = 1'b1;
  end

  // cases driving the controller directly
  initial begin : cases
    int  edges, rises[$], units_before, code_before;
    bit  ok;

    // reset
    #0.5 en = 1'b0;
    #0.5;
    ok = at_reset();
    tick(4);
    ok &= at_reset();
    check("reset: every output at its reset value while EN is low", ok);

    // wake ramp of six units, then LOW released inside the window
    drive(1, 0, 1);
    enable();
    edges = 0;
    while (coarse_units() < 6 && edges < 80) begin
      units_before = coarse_units();
      tick();
      edges++;
      if (coarse_units() != units_before)
        rises.push_back(edges);
    end
    ok = rises.size() == 6 && rises[0] == 3;
    for (int k = 1; k < rises.size(); k++)
      ok &= rises[k] - rises[k - 1] == WAKE_PERIOD;
    check("wake: first coarse unit two synchronizer cycles after EN, then one every 8 cycles",
          ok && !burst && fine_array == '0,
          $sformatf("%0d units, first on edge %0d", rises.size(), rises.size() > 0 ? rises[0] : -1));
    drive(1, 0, 0);
    tick();
    check("wake: LOW released rolls six coarse units back to three and starts a burst",
          burst && coarse_units() == 3 && fine_units() == 0,
          $sformatf("coarse %0d, burst %b", coarse_units(), burst));

    // burst from three units: hold, two excursions and their rollbacks
    drive(1, 0, 0);
    tick(2);
    check("burst: the array sees one coarse unit more while UP is high",
          $countones(coarse) == coarse_units() + 1 && code() == 48);
    drive(0, 0, 0);
    tick(2);
    check("burst: the array sees the held code while UP is low",
          $countones(coarse) == coarse_units() && code() == 48);
    drive(1, 0, 1);
    tick(6);
    ok = code() == 9 * 16;
    drive(0, 0, 0);
    tick();
    check("burst: six steps up roll back by three units on re-entry", ok && code() == 6 * 16,
          $sformatf("code %0d", code()));
    drive(0, 1, 0);
    tick(3);
    ok = code() == 3 * 16;
    drive(1, 0, 0);
    tick();
    check("burst: three steps down roll back by two units on re-entry", ok && code() == 5 * 16,
          $sformatf("code %0d", code()));
    drive(0, 0, 1);
    tick();
    ok = code() == 4 * 16;
    drive(1, 1, 0);
    tick();
    check("burst: steps follow UP on either side of the window",
          ok && code() == 5 * 16, $sformatf("code %0d", code()));
    drive(1, 0, 0);
    tick();
    check("burst: re-entry after a net count of zero leaves the code", code() == 5 * 16,
          $sformatf("code %0d", code()));

    // steady dither to the end: UP on one cycle of four
    for (int cycle = 0; burst && cycle < 200; cycle++) begin
      drive(cycle % 4 == 0, 0, 0);
      tick();
    end
    check("burst: UP on one cycle of four ends on the held code and a quarter unit",
          !burst && coarse_units() == 4 && fine_units() == 20,
          $sformatf("coarse %0d, fine %0d", coarse_units(), fine_units()));

    // guard: HIGH all through is ignored, then starts the next burst
    drive(0, 1, 0);
    wait_ready(100);
    check("guard: READY rises when the first guard ends", ready && !burst);
    tick();
    check("guard: a window exit after the guard starts a burst at once", burst);

    // downward burst to the bottom, FINE taking the last step
    wait_burst(0, 200);
    check("READY: stays high through a later burst", ready === 1'b1);
    check("burst: saturates with COARSE and FINE at 0", code() == 0);
    drive(0, 0, 0);
    tick(8);
    check("fine tuning: FINE at 0 with COARSE at 0 stays there", code() == 0 && fine_array == '0);

    // carries at both ends, then the top end, held inside the window
    drive(1, 0, 0);
    for (int cycle = 0; code() < 40 && cycle < 200; cycle++)
      tick();
    check("fine tuning: FINE at its top rising carries into COARSE with FINE at 17",
          carries_up > 0 && coarse_units() == 1 && fine_units() == 24);
    drive(0, 0, 0);
    for (int cycle = 0; code() > 12 && cycle < 200; cycle++)
      tick();
    check("fine tuning: FINE at 0 falling borrows from COARSE with FINE at 15",
          carries_down > 0 && coarse_units() == 0 && fine_units() == 12);
    disable_and_check("EN dropped in fine tuning: every output back to reset");

    // top of the range: LOW through a whole burst
    drive(0, 0, 0);
    enable();
    tick(3);
    check("wake: VOUT inside the window at EN starts a burst on the first active edge",
          burst && code() == 0);
    drive(1, 0, 1);
    tick(70);
    check("burst: FINE takes the steps above COARSE 64 and clamps at 32",
          coarse_units() == 64 && fine_units() == 32 && $countones(coarse) == 64);
    wait_burst(0, 200);
    drive(1, 0, 0);
    wait_ready(100);
    tick(8);
    check("fine tuning: COARSE 64 and FINE 32 rising stay there", code() == TOP_CODE
          && $countones(fine_array) == 32, $sformatf("coarse %0d, fine %0d, ready %b, burst %b",
          coarse_units(), fine_units(), ready, burst));
    disable_and_check("EN dropped after fine tuning at the top: every output back to reset");

    // wake of five units ended by HIGH
    drive(1, 0, 1);
    enable();
    for (int cycle = 0; coarse_units() < 5 && cycle < 80; cycle++)
      tick();
    drive(0, 1, 0);
    tick();
    check("wake: LOW and HIGH in one sample roll five units back to three and start a burst",
          burst && coarse_units() == 3, $sformatf("coarse %0d, burst %b", coarse_units(), burst));
    drive(0, 0, 0);
    tick(20);
    disable_and_check("EN dropped in burst: every output back to reset");

    // VOUT above the window at EN
    drive(0, 1, 0);
    enable();
    tick(3);
    check("wake: VOUT above the window at EN starts a burst on the first active edge",
          burst && code() == 0);
    drive(1, 0, 0);
    wait_burst(0, 200);
    tick(10);
    check("guard: under way and READY still low", !burst && !ready);
    disable_and_check("EN dropped in the guard: every output back to reset");

    // EN dropped during the wake ramp
    drive(1, 0, 1);
    enable();
    tick(20);
    check("wake: under way", !burst && coarse_units() == 3);
    disable_and_check("EN dropped in wake: every output back to reset");

    // a second wake from reset, through a burst into fine tuning
    drive(1, 0, 1);
    enable();
    tick(30);
    drive(1, 1, 0);
    tick();
    drive(0, 0, 0);
    wait_burst(0, 200);
    for (int cycle = 0; cycle < 40; cycle++) begin
      drive(cycle % 3 == 0, 0, 0);
      tick(2);
    end
    check("READY: rises again after the first guard of a new wake", ready === 1'b1);
    disable_and_check("EN dropped after a second wake: every output back to reset");
    tick(4);

    // rules over the whole run
    check("wake: one coarse unit every 8 cycles while LOW, FINE at 0",
          wake_errors == 0 && wake_units >= 15, $sformatf("%0d errors in %0d units", wake_errors, wake_units));
    check("wake: no fine group clocked", wake_fine_clocks == 0);
    check("wake: rollback of half the units when LOW releases", wake_rollback_errors == 0
          && wake_rollbacks >= 5, $sformatf("%0d errors in %0d", wake_rollback_errors, wake_rollbacks));
    check("burst: exactly 128 cycles", burst_length_errors == 0 && bursts_ended >= 5,
          $sformatf("%0d errors, %0d bursts", burst_length_errors, bursts_ended));
    check("burst: one coarse unit toward UP per cycle outside the window",
          burst_step_errors == 0 && burst_steps > 100 && burst_fine_steps >= 2 && burst_saturated > 0,
          $sformatf("%0d errors in %0d steps, %0d by FINE, %0d saturated", burst_step_errors,
                    burst_steps, burst_fine_steps, burst_saturated));
    check("burst: code holds inside the window", hold_errors == 0 && holds > 100,
          $sformatf("%0d errors in %0d", hold_errors, holds));
    check("burst: rollback of half the signed steps on each re-entry, rounded away from zero",
          rollback_errors == 0 && rollbacks >= 3 && odd_rollbacks >= 1,
          $sformatf("%0d errors in %0d", rollback_errors, rollbacks));
    check("burst: the array sees one coarse unit more while the latest UP is high",
          boost_errors == 0 && boosts > 500, $sformatf("%0d errors in %0d cycles", boost_errors, boosts));
    check("burst: ends on the average of the 64 cycles before its last two, FINE mid-range",
          average_errors == 0 && averages >= 5, average_detail);
    check("guard: 32 CLK_FINE cycles, window exits ignored", tune_exit_errors == 0
          && guard_lengths >= 4 && guard_exits_ignored >= 32,
          $sformatf("%0d errors, %0d guards, %0d exits ignored", tune_exit_errors, guard_lengths,
                    guard_exits_ignored));
    check("fine tuning: a window exit starts a burst", tune_exits >= 1);
    check("fine tuning: 16 COARSE + FINE moves by one per CLK_FINE cycle, saturating",
          fine_step_errors == 0 && fine_steps > 150 && fine_saturated_top > 0 && fine_saturated_bottom > 0,
          $sformatf("%0d errors in %0d steps", fine_step_errors, fine_steps));
    check("fine tuning: no change between fine steps", quiet_errors == 0);
    check("fine tuning: the array sees FINE plus two units toward the latest decision",
          prop_errors == 0, $sformatf("%0d errors", prop_errors));
    check("READY: rises when the first guard after EN ends and stays until EN falls",
          ready_errors == 0 && ready_rises >= 3, ready_detail);
    check("gating: only the bit of FINE that changes and its group, coarse only in burst and on carries",
          gating_errors == 0 && gated_steps > 150 && group_pulses_total < 2 * gated_steps
          && bit_pulses_total >= gated_steps && coarse_carry_pulses > 0,
          $sformatf("%0d errors in %0d steps, %0d group and %0d bit pulses, %0d carry pulses, %s",
          gating_errors, gated_steps, group_pulses_total, bit_pulses_total, coarse_carry_pulses,
          gating_detail));
    check("MAIN_EN: 250 MHz in wake and burst, 125 MHz in guard and fine tuning",
          main_rate_errors == 0 && main_fast_periods > 500 && main_slow_periods > 300,
          $sformatf("%0d errors, %0d and %0d periods", main_rate_errors, main_fast_periods, main_slow_periods));
    check("MAIN_EN: changes only while CLK_FAST is high, after a rising edge",
          main_en_glitches == 0 && main_en_changes > 100);
    check("outputs: thermometer codes without bubbles", bubbles == 0);

    wait (model_done);
    $display("%0d of %0d checks passed", checks - failures, checks);

    $display("failures = %0d", failures);
    $finish(0);
  end

  // a stuck sequence must end in a missing figure line
  initial begin
    #200000;
    $display("FAIL  time limit");
    $fatal(1);
  end

endmodule
