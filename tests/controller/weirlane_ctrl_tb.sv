`timescale 1ns / 1ps

module weirlane_ctrl_tb;

  localparam int  PROP = 2;
  localparam real WINDOW = 20.0;
  localparam int  TOP_CODE = 16 * 64 + 32;
  localparam int  RISING_STEPS = 60;
  localparam int  FALLING_STEPS = 70;
  localparam real RINGING = 20.0;

  logic clk = 1'b0;
  logic clk_fine = 1'b0;
  logic rst_n = 1'b1;
  logic up = 1'b0;
  logic high = 1'b0;
  logic low = 1'b0;

  logic [63:0] coarse, coarse_weak;
  logic [31:0] fine_array, fine_array_weak;
  logic        ready, burst, main_en, awake;
  logic        ready_weak, burst_weak, main_en_weak, awake_weak;

  weirlane_ctrl #(.PROP(PROP)) dut (
    .clk, .clk_fine, .rst_n, .up, .high, .low,
    .coarse, .fine_array, .ready, .burst, .main_en, .awake);

  // same inputs, proportional term of one unit
  weirlane_ctrl #(.PROP(1)) dut_weak (
    .clk, .clk_fine, .rst_n, .up, .high, .low,
    .coarse(coarse_weak), .fine_array(fine_array_weak), .ready(ready_weak),
    .burst(burst_weak), .main_en(main_en_weak), .awake(awake_weak));

  // CLK_FINE is CLK_FAST divided by two with rising edges aligned. It changes
  // just after the clock edge, as the hold repair delays it behind the tree.
  always #2 clk = !clk;
  always @(posedge clk) clk_fine <= #0.05 !clk_fine;

  // helpers
  function automatic logic [63:0] thermometer(input int count);
    for (int i = 0; i < 64; i++)
      thermometer[i] = i < count;
  endfunction

  // Icarus misreads $isunknown on some wide concatenations
  function automatic bit unknown(input logic [255:0] bits);
    return ^bits === 1'bx;
  endfunction

  function automatic int clamp(input int value, input int top);
    return value < 0 ? 0 : value > top ? top : value;
  endfunction

  function automatic int fine_code();
    return $countones(dut.fine_stored);
  endfunction

  // the registers, without the proportional terms of either loop
  function automatic int combined_code();
    return 16 * $countones(dut.coarse_bits) + fine_code();
  endfunction

  function automatic int array_code();
    return 16 * $countones(coarse) + $countones(fine_array);
  endfunction

  // comparators, from forced levels, a tracking rule or a plant
  typedef enum {FORCED, TRACK, PLANT} source_t;

  source_t source = FORCED;
  logic    force_up = 1'b0;
  logic    force_high = 1'b0;
  logic    force_low = 1'b0;
  int      target = 0;
  real     vout = 0.0;
  real     load = 0.0;
  real     gain = 0.12;
  bit      late_decisions = 0;

  // The plant is an integrator in mV per ns per fine unit of array code
  // above the load. The main comparator holds its last decision while
  // main_en is low, like the SR latch it models.
  always @(posedge clk) begin : comparators
    logic decide;
    decide = main_en;
    if (source == PLANT)
      vout = vout + gain * 4.0 * (array_code() - load);
    if (vout < -900.0)
      vout = -900.0;
    if (late_decisions)
      #3.2;
    else
      #0.3;
    case (source)
      PLANT: begin
        if (decide)
          up = vout < 0.0;
        high = vout > WINDOW;
        low  = vout < -WINDOW;
      end
      TRACK: begin
        if (decide)
          up = combined_code() < target;
        high = 1'b0;
        low  = 1'b0;
      end
      default: begin
        if (decide)
          up = force_up;
        high = force_high;
        low  = force_low;
      end
    endcase
  end

  // reference model
  typedef enum {M_WAKE, M_BURST, M_GUARD, M_TUNE} mode_t;

  mode_t m_mode;
  int    m_release, m_coarse, m_fine, m_wake, m_timer, m_count, m_sum, m_guard;
  bit    m_excursion, m_ready, m_dir, m_prop, m_up;
  bit    cap_up, cap_high, cap_low, cap_fine;

  task automatic model_reset();
    m_mode      = M_WAKE;
    m_release   = 0;
    m_coarse    = 0;
    m_fine      = 0;
    m_wake      = 0;
    m_timer     = 0;
    m_count     = 0;
    m_sum       = 0;
    m_guard     = 0;
    m_excursion = 0;
    m_ready     = 0;
    m_dir       = 0;
    m_prop      = 0;
    m_up        = 0;
    cap_up      = 0;
    cap_high    = 0;
    cap_low     = 0;
    cap_fine    = 0;
  endtask

  function automatic bit unit_step(input bit rise);
    if (rise) begin
      if (m_coarse < 64) begin
        m_coarse++;
        return 1;
      end
      if (m_fine < 32) begin
        m_fine = clamp(m_fine + 16, 32);
        return 1;
      end
    end else begin
      if (m_coarse > 0) begin
        m_coarse--;
        return 1;
      end
      if (m_fine > 0) begin
        m_fine = clamp(m_fine - 16, 32);
        return 1;
      end
    end
    return 0;
  endfunction

  // array view of COARSE, one unit more in burst while the latest UP is high
  function automatic int model_coarse();
    return m_coarse + (m_mode == M_BURST && m_up && m_coarse < 64 ? 1 : 0);
  endfunction

  task automatic model_step();
    int code, average, units;
    bit outside;

    code = 16 * model_coarse() + m_fine;
    outside = cap_high || cap_low;

    case (m_mode)
      M_WAKE:
        if (!cap_low) begin
          m_coarse    = m_coarse - m_coarse / 2;
          m_up        = cap_up;
          m_mode      = M_BURST;
          m_timer     = 0;
          m_sum       = 0;
          m_count     = 0;
          m_excursion = 0;
        end else begin
          if (m_wake == 0 && m_coarse < 64)
            m_coarse++;
          m_wake = (m_wake + 1) % 8;
        end

      M_BURST:
        if (m_timer == 127) begin
          average  = m_sum / 64;
          m_coarse = average < 8 ? 0 : clamp((average - 8) / 16, 64);
          m_fine   = clamp(average - 16 * m_coarse, 32);
          m_mode   = M_GUARD;
          m_guard  = 0;
        end else begin
          if (m_timer >= 62 && m_timer < 126)
            m_sum += code;
          m_timer++;
          m_up = cap_up;
          if (outside) begin
            if (unit_step(cap_up))
              m_count += cap_up ? 1 : -1;
            m_excursion = 1;
          end else if (m_excursion) begin
            units = (m_count + (m_count < 0 ? -1 : 1)) / 2;
            repeat (units < 0 ? -units : units)
              void'(unit_step(units < 0));
            m_count     = 0;
            m_excursion = 0;
          end
        end

      default:
        if (m_mode == M_TUNE && outside) begin
          m_mode      = M_BURST;
          m_timer     = 0;
          m_sum       = 0;
          m_prop      = 0;
          m_up        = cap_up;
          m_excursion = 1;
          m_count     = !unit_step(cap_up) ? 0 : cap_up ? 1 : -1;
        end else if (cap_fine) begin
          m_dir  = cap_up;
          m_prop = 1;
          if (cap_up) begin
            if (m_fine < 32) begin
              m_fine++;
            end else if (m_coarse < 64) begin
              m_coarse++;
              m_fine = 17;
            end
          end else begin
            if (m_fine > 0) begin
              m_fine--;
            end else if (m_coarse > 0) begin
              m_coarse--;
              m_fine = 15;
            end
          end
          if (m_mode == M_GUARD) begin
            m_guard++;
            if (m_guard == 32) begin
              m_mode  = M_TUNE;
              m_ready = 1;
            end
          end
        end
    endcase
  endtask

  function automatic int model_view(input int prop);
    if (!m_prop)
      return m_fine;
    return clamp(m_fine + (m_dir ? prop : -prop), 32);
  endfunction

  initial model_reset();

  always @(negedge rst_n) model_reset();

  // The comparator bits and CLK_FINE are taken just before the rising edge
  // that acts on them. A fine step falls on the edge after a cycle in which
  // CLK_FINE is high, which is the edge where CLK_FINE falls.
  always @(negedge clk)
    if (rst_n && m_release == 2) begin
      #1.9;
      cap_up   = up;
      cap_high = high;
      cap_low  = low;
      cap_fine = clk_fine;
    end

  always @(posedge clk)
    if (rst_n) begin
      if (m_release < 2)
        m_release++;
      else
        model_step();
    end

  // the main comparator decides on the edge before each fine step
  function automatic bit model_main_en();
    return !((m_mode == M_GUARD || m_mode == M_TUNE) && clk_fine);
  endfunction

  // output checks
  bit    checking = 0;
  int    mismatches = 0;
  int    unknown_outputs = 0;
  int    bubbles = 0;
  string first_mismatch = "";

  task automatic compare_outputs();
    logic [63:0] coarse_expected;
    logic [31:0] fine_expected, fine_weak_expected;
    bit          same;

    if (unknown(256'({coarse, fine_array, ready, burst, main_en, awake,
                      coarse_weak, fine_array_weak, ready_weak, burst_weak, main_en_weak,
                      awake_weak}))) begin
      unknown_outputs++;
      return;
    end

    if (coarse != thermometer($countones(coarse))
        || fine_array != 32'(thermometer($countones(fine_array)))
        || dut.fine_stored != 32'(thermometer($countones(dut.fine_stored))))
      bubbles++;

    coarse_expected    = thermometer(model_coarse());
    fine_expected      = 32'(thermometer(model_view(PROP)));
    fine_weak_expected = 32'(thermometer(model_view(1)));
    same = coarse == coarse_expected && fine_array == fine_expected && ready == m_ready
           && burst == (m_mode == M_BURST) && main_en == model_main_en() && awake == (m_release == 2)
           && coarse_weak == coarse_expected && fine_array_weak == fine_weak_expected
           && ready_weak == m_ready && burst_weak == (m_mode == M_BURST)
           && main_en_weak == model_main_en();
    if (!same) begin
      if (mismatches == 0)
        $sformat(first_mismatch,
                 "%0t ps: coarse %0d/%0d fine %0d/%0d ready %b/%b burst %b/%b main_en %b/%b",
                 $time, $countones(coarse), model_coarse(), $countones(fine_array), model_view(PROP),
                 ready, m_ready, burst, m_mode == M_BURST, main_en, model_main_en());
      mismatches++;
    end
  endtask

  always @(posedge clk)
    if (checking) begin
      #0.1;
      compare_outputs();
    end

  always @(negedge clk)
    if (checking) begin
      #0.1;
      compare_outputs();
    end

  // main_en timing
  // main_en comes from registers and CLK_FINE, so it changes just after a
  // rising edge, while the main comparator's clock gate holds its latch shut.
  int main_en_changes = 0;
  int main_en_late = 0;

  always @(main_en)
    if (checking && rst_n === 1'b1) begin
      main_en_changes++;
      if (clk !== 1'b1)
        main_en_late++;
    end

  // burst length and the average of the 64 codes before the last two, from the
  // outputs alone
  int burst_periods = 0;
  int period_code[128];
  int last_burst_length = 0;
  int last_average = -1;
  int bursts_checked = 0;
  int burst_length_errors = 0;
  int average_errors = 0;

  always @(negedge rst_n) burst_periods = 0;

  always @(posedge clk)
    if (checking && rst_n) begin : burst_watch
      bit was_burst;
      int code, sum, settled_coarse, settled_fine;
      was_burst = burst;
      code = array_code();
      if (was_burst) begin
        if (burst_periods < 128)
          period_code[burst_periods] = code;
        burst_periods++;
      end
      #0.1;
      if (was_burst && !burst && rst_n) begin
        last_burst_length = burst_periods;
        if (burst_periods != 128) begin
          burst_length_errors++;
        end else begin
          sum = 0;
          for (int i = 62; i < 126; i++)
            sum += period_code[i];
          last_average = sum / 64;
          settled_coarse = last_average < 8 ? 0 : clamp((last_average - 8) / 16, 64);
          settled_fine = clamp(last_average - 16 * settled_coarse, 32);
          if ($countones(coarse) != settled_coarse || $countones(fine_array) != settled_fine)
            average_errors++;
          bursts_checked++;
        end
        burst_periods = 0;
      end
    end

  // READY against the fine steps after each burst
  int steps_after_burst = 0;
  int ready_rise_step = -1;
  int ready_drops = 0;

  always @(posedge clk)
    if (checking && rst_n) begin : ready_watch
      bit was_burst, was_ready, step_edge;
      was_burst = burst;
      was_ready = ready;
      step_edge = cap_fine;
      #0.1;
      if (was_burst)
        steps_after_burst = 0;
      else if (step_edge)
        steps_after_burst++;
      if (!was_ready && ready)
        ready_rise_step = steps_after_burst;
      if (was_ready && !ready && rst_n)
        ready_drops++;
    end

  // fine steps, carries, proportional term and main_en rate
  bit fine_watch = 0;
  int step_edges = 0;
  int step_errors = 0;
  int quiet_changes = 0;
  int carries_up = 0;
  int carries_down = 0;
  int prop_checks = 0;
  int prop_errors = 0;
  int clamps_top = 0;
  int clamps_bottom = 0;
  int main_rate_errors = 0;

  // clock gating in fine tuning
  int fine_bit_pulses = 0;
  int fine_group_pulses = 0;
  int coarse_pulses = 0;
  int busy_pulses = 0;

  for (genvar group = 0; group < 4; group++) begin : group_watch
    always @(posedge dut.fine_group_clk[group]) if (fine_watch) fine_group_pulses++;

    for (genvar index = 0; index < 8; index++) begin : bit_watch
      always @(posedge dut.fine_group[group].fine_bit[index].bit_clk)
        if (fine_watch)
          fine_bit_pulses++;
    end
  end

  always @(posedge dut.coarse_clk) if (fine_watch) coarse_pulses++;
  always @(posedge dut.busy_clk) if (fine_watch) busy_pulses++;

  // the direction flop is clocked only where a fine step turns
  int direction_pulses = 0;
  int turns = 0;
  int turn_errors = 0;

  always @(posedge dut.direction_clk) if (fine_watch) direction_pulses++;

  int gating_errors = 0;
  int gating_checks = 0;
  int gated_pulses = 0;
  string gating_detail = "";

  always @(posedge clk)
    if (fine_watch) begin : step_watch
      int code_before, code_after, fine_before, expected, offset, bits, groups, carries;
      bit step_edge, rise, at_end, turn;
      code_before = combined_code();
      fine_before = fine_code();
      step_edge   = cap_fine;
      rise        = cap_up;
      at_end      = fine_before == 0 || fine_before == 32;
      turn        = step_edge && rise != dut.direction;
      if (main_en != !step_edge)
        main_rate_errors++;
      #0.1;

      // exactly the bit that changes on a step, and the half that a carry rewrites at the ends
      bits    = !step_edge ? 0 : at_end ? 16 : 1;
      groups  = !step_edge ? 0 : at_end ? 2 : 1;
      carries = step_edge && at_end ? 1 : 0;
      if (fine_bit_pulses != bits || fine_group_pulses != groups || coarse_pulses > carries
          || busy_pulses > carries) begin
        gating_errors++;
        if (gating_detail.len() == 0)
          $sformat(gating_detail, "FINE %0d, step %b: %0d bit, %0d group, %0d coarse, %0d busy pulses",
                   fine_before, step_edge, fine_bit_pulses, fine_group_pulses, coarse_pulses,
                   busy_pulses);
      end
      gating_checks++;
      gated_pulses += fine_bit_pulses;
      if (direction_pulses != (turn ? 1 : 0))
        turn_errors++;
      if (turn)
        turns++;
      direction_pulses = 0;
      fine_bit_pulses = 0;
      fine_group_pulses = 0;
      coarse_pulses = 0;
      busy_pulses = 0;
      code_after = combined_code();
      if (step_edge) begin
        step_edges++;
        expected = rise ? (code_before < TOP_CODE ? 1 : 0) : (code_before > 0 ? -1 : 0);
        if (code_after - code_before != expected)
          step_errors++;
        if (rise && fine_before == 32 && code_after == code_before + 1)
          carries_up++;
        if (!rise && fine_before == 0 && code_after == code_before - 1)
          carries_down++;
        offset = rise ? PROP : -PROP;
        prop_checks++;
        if ($countones(fine_array) != clamp(fine_code() + offset, 32))
          prop_errors++;
        if ($countones(fine_array_weak) != clamp($countones(dut_weak.fine_stored) + (rise ? 1 : -1), 32))
          prop_errors++;
        if (fine_code() + offset > 32)
          clamps_top++;
        if (fine_code() + offset < 0)
          clamps_bottom++;
      end else if (code_after != code_before) begin
        quiet_changes++;
      end
    end

  // results
  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
      $display("PASS  %s", name);
    end else begin
      failed++;
      if (detail.len() > 0)
        $display("FAIL  %s (%s)", name, detail);
      else
        $display("FAIL  %s", name);
    end
  endtask

  // sequencing
  // Procedures act 0.2 ns after the edge, after the monitors and before the
  // comparators sample at 0.3 ns.
  task automatic tick(input int cycles = 1);
    repeat (cycles) @(posedge clk);
    #0.2;
  endtask

  // runs the burst out and returns the extremes of vout over its last 32 cycles
  task automatic ring_out_burst(output real lowest, output real highest);
    lowest = 1.0e9;
    highest = -1.0e9;
    for (int cycle = 0; burst && cycle < 200; cycle++) begin
      tick();
      if (cycle >= 96) begin
        lowest = vout < lowest ? vout : lowest;
        highest = vout > highest ? vout : highest;
      end
    end
  endtask

  task automatic decide(input bit rise, input bit above, input bit below);
    source     = FORCED;
    force_up   = rise;
    force_high = above;
    force_low  = below;
  endtask

  // Reset is asserted and released in mid phase. The first active edge is
  // the third rising edge after release.
  task automatic restart();
    @(posedge clk);
    #1.1 rst_n = 1'b0;
    tick(3);
    #1.2 rst_n = 1'b1;
  endtask

  task automatic finish_burst(input int level);
    int cycles;
    source = TRACK;
    target = level;
    cycles = 0;
    while (burst && cycles < 200) begin
      tick();
      cycles++;
    end
  endtask

  task automatic track(input int level, input int cycles);
    source = TRACK;
    target = level;
    tick(cycles);
  endtask

  // cases
  initial begin : cases
    int    code, code_before, rises[$], expect_delta[$], delta_errors, settled, awake_edge;
    bit    pattern[4];
    real   loads[3], gains[3], step_gains[2], step_loads[4], lowest, highest;
    bit    ok;
    string detail;

    // a fine unit into 1 nF at ff_hot and at ss_hot
    loads = '{55.0, 8.0, 8.0};
    gains = '{0.12, 0.12, 0.028};

    // reset
    #1 rst_n = 1'b0;
    #0.2 checking = 1;
    ok = !unknown(256'({coarse, fine_array, ready, burst, main_en, awake}))
         && coarse == '0 && fine_array == '0 && !ready && !burst && main_en && !awake;
    tick(4);
    ok &= !unknown(256'({coarse, fine_array, ready, burst, main_en, awake})) && !awake;
    report("reset clears every output", ok);

    // wake ramp
    decide(1, 0, 1);
    @(posedge clk);
    #1.3 rst_n = 1'b1;
    awake_edge = 0;
    for (int edge_count = 1; edge_count <= 40 && $countones(coarse) < 5; edge_count++) begin
      code = $countones(coarse);
      tick();
      if (awake && awake_edge == 0)
        awake_edge = edge_count;
      if ($countones(coarse) != code)
        rises.push_back(edge_count);
    end
    report("R2-5 AWAKE rises on the second edge after the release", awake_edge == 2,
           $sformatf("edge %0d", awake_edge));
    ok = rises.size() == 5 && rises[0] == 3 && rises[1] == 11 && rises[2] == 19
         && rises[3] == 27 && rises[4] == 35 && !burst;
    report("wake adds a coarse unit on the first active edge and every 8 cycles", ok);

    // DR-1: the ramp overshoots the whole window between two samples
    decide(0, 1, 0);
    tick();
    ok = $countones(coarse) == 3 && burst;
    tick();
    ok &= $countones(coarse) == 2 && burst;
    report("DR-1 LOW then HIGH ends the ramp with half the units rolled back", ok);
    finish_burst(40);

    // VOUT inside the window at release
    restart();
    decide(0, 0, 0);
    tick(2);
    ok = !burst;
    tick();
    ok &= burst && coarse == '0 && fine_array == '0;
    report("release with VOUT inside the window starts a burst at once", ok);

    // VOUT above the window at release
    restart();
    decide(0, 1, 0);
    tick(3);
    ok = burst && coarse == '0 && fine_array == '0;
    tick();
    ok &= burst && coarse == '0 && fine_array == '0;
    report("release with VOUT above the window starts a burst at once", ok);

    // the code holds inside the window and the array sees one coarse unit
    // more while UP is high
    decide(1, 0, 0);
    tick(2);
    ok = burst && $countones(coarse) == 1 && combined_code() == 0;
    decide(0, 0, 0);
    tick(3);
    ok &= burst && $countones(coarse) == 0 && combined_code() == 0;
    decide(1, 0, 0);
    tick();
    ok &= burst && $countones(coarse) == 1 && combined_code() == 0;
    report("inside the window the burst holds its code and adds one unit while UP", ok);

    // rollback by half the signed steps, seven up and three down
    repeat (7) expect_delta.push_back(16);
    expect_delta.push_back(-64);
    expect_delta.push_back(0);
    expect_delta.push_back(-16);
    repeat (3) expect_delta.push_back(-16);
    expect_delta.push_back(32);
    expect_delta.push_back(0);
    expect_delta.push_back(16);
    delta_errors = 0;
    for (int k = 0; k < expect_delta.size(); k++) begin
      if (k < 7)
        decide(1, 0, 1);
      else if (k < 9 || k == 15)
        decide(1, 0, 0);
      else if (k == 9 || k > 12)
        decide(0, 0, 0);
      else
        decide(0, 1, 0);
      code_before = array_code();
      tick();
      if (array_code() - code_before != expect_delta[k])
        delta_errors++;
    end
    $sformat(detail, "%0d of %0d steps wrong", delta_errors, expect_delta.size());
    report("burst rolls back by half the signed steps, rounded away from zero",
           delta_errors == 0 && burst, detail);

    // end of burst: UP high on two cycles of four averages to half a unit
    code = combined_code();
    pattern = '{1, 0, 0, 1};
    for (int k = 0; burst && k < 200; k++) begin
      decide(pattern[k % 4], 0, 0);
      tick();
    end
    ok = last_burst_length == 128;
    report("a second window exit does not restart the 128-cycle burst", ok);
    ok = last_average == code + 8 && fine_code() == 8 && combined_code() == last_average;
    $sformat(detail, "held %0d, average %0d, coarse %0d, fine %0d", code, last_average,
             $countones(coarse), fine_code());
    report("burst ends on its average array code with FINE mid-range", ok, detail);

    // guard ignores window exits
    decide(0, 1, 0);
    ok = 1;
    repeat (8) begin
      tick();
      ok &= !burst;
    end
    report("window exits are ignored during the guard", ok);

    // DR-5: READY at the end of the first guard
    track(combined_code(), 1);
    for (int k = 0; !ready && k < 100; k++)
      tick();
    $sformat(detail, "READY after %0d fine steps", ready_rise_step);
    report("DR-5 READY rises on the 32nd fine step of the first guard",
           ready && ready_rise_step == 32, detail);

    // DR-2: a downward burst with COARSE at 0 and FINE at 16 or more
    track(14, 1);
    for (int k = 0; combined_code() != 14 && k < 400; k++)
      tick();
    // main_en low after an edge means that the main comparator decided on it
    track(20, 1);
    for (int k = 0; !(combined_code() == 20 && !main_en) && k < 100; k++)
      tick();
    ok = $countones(coarse) == 0 && fine_code() == 20 && !burst;
    decide(0, 1, 0);
    tick();
    ok &= burst && $countones(coarse) == 0 && $countones(fine_array) == 4;
    tick();
    ok &= burst && $countones(coarse) == 0 && $countones(fine_array) == 0;
    report("DR-2 FINE takes the burst step while COARSE is at 0", ok);
    decide(1, 0, 0);
    tick(2);
    finish_burst(200);
    report("DR-5 READY holds through a later burst", ready && ready_drops == 0);

    // the same exit between two fine steps, on the edge after a step down
    track(14, 1);
    for (int k = 0; combined_code() != 14 && k < 800; k++)
      tick();
    track(14, 2 * 32 + 8);
    track(20, 1);
    for (int k = 0; !(combined_code() == 20 && !main_en) && k < 100; k++)
      tick();
    ok = $countones(coarse) == 0 && fine_code() == 20 && !burst;
    decide(0, 0, 0);
    tick();
    ok &= fine_code() == 19 && main_en;
    decide(0, 1, 0);
    tick();
    ok &= burst && $countones(coarse) == 0 && $countones(fine_array) == 3;
    tick();

    ok &= burst && $countones(coarse) == 0 && $countones(fine_array) == 0;
    report("DR-2 FINE takes the burst step at an exit on either phase of CLK_FINE", ok);
    decide(1, 0, 0);
    tick(2);
    finish_burst(200);

    // DR-6 and DR-3: steps, carries and the proportional term
    track(combined_code(), 70);
    decide(1, 0, 0);
    tick(1);
    fine_watch = 1;
    tick(2 * RISING_STEPS);
    decide(0, 0, 0);
    tick(2 * FALLING_STEPS);
    fine_watch = 0;
    $sformat(detail, "%0d step edges, %0d wrong, %0d carries up, %0d down, %0d off-step changes",
             step_edges, step_errors, carries_up, carries_down, quiet_changes);
    report("DR-6 16 COARSE + FINE moves by one per fine step through both carries",
           step_edges == RISING_STEPS + FALLING_STEPS && step_errors == 0 && carries_up >= 2
           && carries_down >= 2, detail);
    report("fine steps come only on the edges where CLK_FINE falls",
           step_edges == RISING_STEPS + FALLING_STEPS && quiet_changes == 0);
    $sformat(detail, "%0d checks, %0d wrong, %0d top clamps, %0d bottom clamps", prop_checks,
             prop_errors, clamps_top, clamps_bottom);
    report("DR-3 the array sees FINE plus the proportional term, clamped",
           prop_checks == RISING_STEPS + FALLING_STEPS && prop_errors == 0 && clamps_top > 0
           && clamps_bottom > 0, detail);
    report("main_en enables only the decision on the edge before each fine step",
           main_rate_errors == 0);
    $sformat(detail, "%0d of %0d edges clocked otherwise, first: %s", gating_errors,
             gating_checks, gating_detail);
    report("DR-9 fine steps clock only the bit that changes, coarse only at a carry",
           gating_errors == 0 && gated_pulses >= RISING_STEPS + FALLING_STEPS, detail);
    report("DR-9 the direction flop is clocked only on a fine step that turns",
           turn_errors == 0 && turns >= 1, $sformatf("%0d errors, %0d turns", turn_errors, turns));

    // reset clears READY without a clock edge
    @(posedge clk);
    #1.0 rst_n = 1'b0;
    #0.2;
    ok = !ready && !burst && coarse == '0 && fine_array == '0 && main_en && !awake;
    report("DR-5 reset clears READY and AWAKE at once", ok);
    tick(2);

    // DR-4 and ringing: the burst against a plant
    for (int k = 0; k < 3; k++) begin
      restart();
      source = PLANT;
      load = loads[k];
      gain = gains[k];
      vout = -900.0;
      for (int cycle = 0; !burst && cycle < 3000; cycle++)
        tick();
      ring_out_burst(lowest, highest);
      settled = 16 * $countones(coarse) + $countones(fine_array);
      $sformat(detail, "settled at %0d", settled);
      report($sformatf("DR-4 burst settles within two fine units of a load of %0.0f at %0.3f mV/ns",
                       loads[k], gains[k]),
             !burst && last_burst_length == 128 && settled >= loads[k] - 2
             && settled <= loads[k] + 2, detail);
      $sformat(detail, "%0.1f mV", highest - lowest);
      report($sformatf("burst rings under %0.0f mV in its last 32 cycles at a load of %0.0f at %0.3f mV/ns",
                       RINGING, loads[k], gains[k]),
             highest - lowest < RINGING, detail);
    end

    // 1 to 6 mA in 100 ns from fine tuning, at the typical and the fast unit
    step_gains = '{0.069, 0.12};
    step_loads = '{14.5, 87.0, 8.3, 50.0};
    for (int k = 0; k < 2; k++) begin
      restart();
      source = PLANT;
      gain = step_gains[k];
      load = step_loads[2 * k];
      vout = -900.0;
      for (int cycle = 0; !ready && cycle < 3000; cycle++)
        tick();
      tick(100);
      ok = ready && !burst;
      for (int cycle = 0; cycle < 25; cycle++) begin
        load = step_loads[2 * k] + (step_loads[2 * k + 1] - step_loads[2 * k]) * (cycle + 1) / 25.0;
        tick();
      end
      for (int cycle = 0; !burst && cycle < 50; cycle++)
        tick();
      ok &= burst;
      ring_out_burst(lowest, highest);
      settled = 16 * $countones(coarse) + $countones(fine_array);
      ok &= !burst && last_burst_length == 128 && highest - lowest < RINGING
            && settled >= load - 2 && settled <= load + 2;
      $sformat(detail, "%0.1f mV, settled at %0d", highest - lowest, settled);
      report($sformatf("burst after a load step from %0.1f to %0.0f at %0.3f mV/ns rings under %0.0f mV and settles",
                       step_loads[2 * k], step_loads[2 * k + 1], gain, RINGING), ok, detail);
    end
    source = FORCED;

    // the comparator latches hold a decision until the next edge, so one that
    // lands after the falling edge is taken on the next rising edge
    restart();
    decide(0, 0, 0);
    tick(4);
    late_decisions = 1;
    tick();
    code = combined_code();
    decide(1, 0, 1);
    tick();
    ok = burst && combined_code() == code + 16;
    decide(0, 0, 0);
    tick();
    ok &= burst && combined_code() == code;
    late_decisions = 0;
    tick();
    report("a decision landing after the falling edge is taken on the next rising edge", ok,
           $sformatf("code %0d from %0d", combined_code(), code));

    // whole-run checks
    report("every burst lasts exactly 128 cycles", burst_length_errors == 0 && bursts_checked >= 6);
    report("every burst ends on the average of the 64 codes before its last two cycles",
           average_errors == 0);
    report("main_en changes only just after a rising edge", main_en_changes > 100 && main_en_late == 0);
    report("thermometer codes have no bubbles", bubbles == 0);
    report("outputs match the cycle model", mismatches == 0, first_mismatch);
    report("no unknown output after reset", unknown_outputs == 0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $stop(0);
    $finish(0);
  end

endmodule
