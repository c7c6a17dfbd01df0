module weirlane_ctrl #(
  parameter int PROP = 2
) (
  input  logic        clk,
  input  logic        clk_fine,
  input  logic        rst_n,
  input  logic        up,
  input  logic        high,
  input  logic        low,
  output logic [63:0] coarse,
  output logic [31:0] fine_array,
  output logic        ready,
  output logic        burst,
  output logic        main_en
);

  typedef enum logic [1:0] {WAKE, BURST, GUARD, TUNE} state_t;
  typedef enum logic [1:0] {COARSE_HOLD, COARSE_RAISE, COARSE_LOWER, COARSE_LOAD} coarse_move_t;
  typedef enum logic [2:0] {
    FINE_HOLD, FINE_RAISE, FINE_LOWER, FINE_JUMP_UP, FINE_JUMP_DOWN, FINE_CARRY_UP,
    FINE_CARRY_DOWN, FINE_LOAD
  } fine_move_t;

  localparam int BURST_CYCLES = 128;
  localparam int AVERAGE_CYCLES = 64;
  localparam int GUARD_STEPS = 32;

  function automatic logic [63:0] thermometer(input logic [6:0] count);
    for (int i = 0; i < 64; i++)
      thermometer[i] = 7'(i) < count;
  endfunction

  // reset release
  // The synchronizer stops its own clock once released. rst_n clears it
  // directly, which opens the gate again for the next release.
  logic [1:0] release_sync;
  logic       rst_sync_n;
  logic       sync_clk;

  weirlane_clock_gate sync_gate (.clk, .enable(!release_sync[1]), .gated_clk(sync_clk));

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n)
      release_sync <= '0;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign rst_sync_n = release_sync[1];

  // registers
  state_t            state;
  logic [2:0]        wake_timer;
  logic [4:0]        guard_count;
  logic              direction;
  logic              prop_on;
  logic [63:0]       coarse_bits;
  logic [6:0]        coarse_count;
  logic [31:0]       fine;
  logic [6:0]        burst_timer;
  logic signed [8:0] step_count;
  logic signed [8:0] rollback_units;
  logic              excursion;
  logic [16:0]       code_sum;

  logic up_q, high_q, low_q, fine_q, main_idle, boost;

  // comparator capture, falling edge
  // Every flop resets to zero, so main_en is stored inverted. Verilator
  // starts from zero with no reset edge, and this keeps main_en high there.
  // These flops are released by rst_n itself, two edges ahead of the rest,
  // because a release through the synchronizer would leave them half a
  // period of recovery. Their values are not used until the rest follows.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      up_q      <= 1'b0;
      high_q    <= 1'b0;
      low_q     <= 1'b0;
      fine_q    <= 1'b0;
      main_idle <= 1'b0;
    end else begin
      up_q      <= up;
      high_q    <= high;
      low_q     <= low;
      fine_q    <= clk_fine;
      main_idle <= (state == GUARD || state == TUNE) && clk_fine;
    end

  assign main_en = !main_idle;

  // CLK_FINE is CLK_FAST divided by two, so the next falling-edge sample is
  // the inverse of the last one. The clock gates take this prediction
  // because the sample itself settles too late for them. A fine step needs
  // both to agree, so a disagreement skips the step everywhere at once.
  logic fine_due;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      fine_due <= 1'b0;
    else
      fine_due <= !fine_q;

  // fine code in binary, from its thermometer edge
  logic [31:0] fine_top, fine_gap;
  logic [3:0]  fine_low;
  logic [5:0]  fine_count;

  always_comb begin
    fine_low = '0;
    for (int i = 0; i < 32; i++) begin
      fine_top[i] = fine[i] && (i == 31 || !fine[(i + 1) % 32]);
      fine_gap[i] = !fine[i] && (i == 0 || fine[(i + 31) % 32]);
      if (fine_top[i])
        fine_low |= 4'(i + 1);
    end
  end

  // The top two bits are read from the thermometer directly, because they
  // enter the burst sum ahead of its carry chain.
  assign fine_count = {fine[31], fine[15] && !fine[31], fine_low};

  // code limits
  logic coarse_full, coarse_empty, fine_full, fine_empty;
  logic can_rise, can_fall;

  assign coarse_full  = coarse_bits[63];
  assign coarse_empty = !coarse_bits[0];
  assign fine_full    = fine[31];
  assign fine_empty   = !fine[0];
  assign can_rise     = !(coarse_full && fine_full);
  assign can_fall     = !(coarse_empty && fine_empty);

  // average of 64 array codes, split so FINE sits near mid-range
  // The sum covers the 64 cycles before the last one, so the last edge
  // loads from registers and not through the adder. It includes the boost,
  // so the duty of the dither gives the load between two coarse codes.
  logic [10:0] array_code, average, average_less;
  logic [6:0]  array_units, average_units, settled_coarse;
  logic [5:0]  average_rest, settled_fine;

  assign array_units = coarse_count + 7'(fine_count[5:4]) + 7'(boost);
  assign array_code = {array_units, fine_count[3:0]};
  assign average = 11'(code_sum >> 6);
  assign average_less = average - 11'd8;
  assign average_units = 7'(average_less >> 4);
  assign average_rest = 6'(average_less & 11'd15) + 6'd8;

  always_comb
    if (average < 11'd8) begin
      settled_coarse = '0;
      settled_fine   = 6'(average);
    end else if (average_units > 7'd64) begin
      settled_coarse = 7'd64;
      settled_fine   = 6'(average - 11'd1024);
    end else begin
      settled_coarse = average_units;
      settled_fine   = average_rest;
    end

  // rollback by minus half the signed steps, rounded away from zero
  // A decision reaches the units one cycle late, so at least one counted step
  // is taken after VOUT has already turned. Rounding away from zero takes
  // that step back as well. The halved count has its own register, loaded
  // beside the step count, so the load does not wait for the halving.
  function automatic logic signed [8:0] halved(input logic signed [8:0] count);
    return -((count + (count < 0 ? -9'sd1 : 9'sd1)) / 9'sd2);
  endfunction

  // The rolled codes are taken from parallel compares on the coarse sum.
  // FINE spills only where the coarse sum is clamped, and there it moves by
  // half its range, so it is the present thermometer shifted by 16.
  logic signed [9:0] coarse_sum;
  logic [6:0]        rolled_coarse;
  logic [63:0]       rolled_coarse_bits;
  logic [31:0]       rolled_fine_bits;

  always_comb begin
    coarse_sum = $signed({3'b0, coarse_count}) + 10'(rollback_units);
    if (coarse_sum < 0)
      rolled_coarse = '0;
    else if (coarse_sum > 10'sd64)
      rolled_coarse = 7'd64;
    else
      rolled_coarse = 7'(coarse_sum);

    for (int i = 0; i < 64; i++)
      rolled_coarse_bits[i] = coarse_sum > $signed(10'(i));

    if (coarse_sum > 10'sd65)
      rolled_fine_bits = '1;
    else if (coarse_sum == 10'sd65)
      rolled_fine_bits = (fine << 16) | 32'h0000_ffff;
    else if (coarse_sum < -10'sd1)
      rolled_fine_bits = '0;
    else if (coarse_sum == -10'sd1)
      rolled_fine_bits = fine >> 16;
    else
      rolled_fine_bits = fine;
  end

  // parallel load values
  logic [6:0]  wake_coarse, coarse_load_count;
  logic [63:0] coarse_load;
  logic [31:0] fine_load;
  logic        burst_final;

  assign burst_final = burst_timer == 7'(BURST_CYCLES - 1);
  assign wake_coarse = coarse_count - (coarse_count >> 1);
  assign coarse_load_count = state == WAKE ? wake_coarse
                           : burst_final ? settled_coarse : rolled_coarse;
  assign coarse_load = state == WAKE ? thermometer(wake_coarse)
                     : burst_final ? thermometer(settled_coarse) : rolled_coarse_bits;
  assign fine_load = burst_final ? 32'(thermometer({1'b0, settled_fine})) : rolled_fine_bits;

  // decision table
  // The captured comparator bits settle half a period before the next edge.
  // The decision is therefore made for all eight values of the three late
  // bits from registers alone, and the late bits only select a row.
  typedef enum logic [2:0] {
    COUNT_HOLD, COUNT_CLEAR, COUNT_UP, COUNT_DOWN, COUNT_SET_UP, COUNT_SET_DOWN
  } count_move_t;
  typedef enum logic [1:0] {GUARD_HOLD, GUARD_CLEAR, GUARD_TICK} guard_move_t;

  typedef struct packed {
    state_t       state;
    coarse_move_t coarse;
    fine_move_t   fine;
    count_move_t  count;
    guard_move_t  guard;
    logic         excursion;
    logic         ready;
    logic         wake_tick;
    logic         direction;
    logic         prop_on;
  } plan_t;

  plan_t      plans [8];
  plan_t      plan;
  logic       window_out, late_window;
  logic [2:0] late_row;

  always_comb
    for (int row = 0; row < 8; row++) begin : decide
      plan_t entry;
      logic  outside, rise, step, take_step, moves;

      // in wake the window bit is LOW alone
      {outside, rise, step} = 3'(row);
      step      = step && fine_due;
      take_step = 1'b0;
      moves     = rise ? can_rise : can_fall;

      entry.state     = state;
      entry.coarse    = COARSE_HOLD;
      entry.fine      = FINE_HOLD;
      entry.count     = COUNT_HOLD;
      entry.guard     = GUARD_HOLD;
      entry.excursion = excursion;
      entry.ready     = ready;
      entry.wake_tick = 1'b0;
      entry.direction = direction;
      entry.prop_on   = state == BURST ? 1'b0 : prop_on;

      case (state)
        WAKE:
          if (!outside) begin
            entry.coarse    = COARSE_LOAD;
            entry.state     = BURST;
            entry.count     = COUNT_CLEAR;
            entry.excursion = 1'b0;
            entry.direction = rise;
          end else begin
            entry.wake_tick = 1'b1;
            if (wake_timer == '0 && !coarse_full)
              entry.coarse = COARSE_RAISE;
          end

        // Inside the window the code holds and the boost alone dithers the
        // array between two adjacent coarse codes. A code that kept stepping
        // there made a double integrator that rang across the whole window.
        BURST:
          if (burst_final) begin
            entry.coarse = COARSE_LOAD;
            entry.fine   = FINE_LOAD;
            entry.state  = GUARD;
            entry.guard  = GUARD_CLEAR;
          end else begin
            entry.direction = rise;
            if (outside) begin
              take_step       = 1'b1;
              entry.excursion = 1'b1;
              if (moves && rise)
                entry.count = COUNT_UP;
              else if (moves)
                entry.count = COUNT_DOWN;
            end else if (excursion) begin
              // first cycle back inside: roll back in place of a step
              entry.coarse    = COARSE_LOAD;
              entry.fine      = FINE_LOAD;
              entry.count     = COUNT_CLEAR;
              entry.excursion = 1'b0;
            end
          end

        GUARD, TUNE:
          if (state == TUNE && outside) begin
            take_step       = 1'b1;
            entry.state     = BURST;
            entry.excursion = 1'b1;
            entry.direction = rise;
            if (!moves)
              entry.count = COUNT_CLEAR;
            else if (rise)
              entry.count = COUNT_SET_UP;
            else
              entry.count = COUNT_SET_DOWN;
          end else if (step) begin
            entry.direction = rise;
            entry.prop_on   = 1'b1;

            // fine step, carrying into coarse at either end
            if (rise) begin
              if (!fine_full) begin
                entry.fine = FINE_RAISE;
              end else if (!coarse_full) begin
                entry.coarse = COARSE_RAISE;
                entry.fine   = FINE_CARRY_UP;
              end
            end else begin
              if (!fine_empty) begin
                entry.fine = FINE_LOWER;
              end else if (!coarse_empty) begin
                entry.coarse = COARSE_LOWER;
                entry.fine   = FINE_CARRY_DOWN;
              end
            end

            if (state == GUARD) begin
              entry.guard = GUARD_TICK;
              if (guard_count == 5'(GUARD_STEPS - 1)) begin
                entry.state = TUNE;
                entry.ready = 1'b1;
              end
            end
          end

        default: ;
      endcase

      // burst step, one coarse unit of the combined code toward up
      if (take_step) begin
        if (rise) begin
          if (!coarse_full)
            entry.coarse = COARSE_RAISE;
          else if (!fine_full)
            entry.fine = FINE_JUMP_UP;
        end else begin
          if (!coarse_empty)
            entry.coarse = COARSE_LOWER;
          else if (!fine_empty)
            entry.fine = FINE_JUMP_DOWN;
        end
      end

      plans[row] = entry;
    end

  assign window_out  = high_q || low_q;
  assign late_window = state == WAKE ? low_q : window_out;
  assign late_row    = {late_window, up_q, fine_q};
  assign plan        = plans[late_row];

  // register updates from the selected row
  state_t            state_next;
  logic              burst_next, ready_next, excursion_next, direction_next, prop_on_next;
  logic [2:0]        wake_timer_next;
  logic [4:0]        guard_count_next;
  logic signed [8:0] step_count_next, rollback_next;
  logic [6:0]        burst_timer_next;
  logic [16:0]       code_sum_next;
  count_move_t       count_move;
  guard_move_t       guard_move;

  assign state_next     = plan.state;
  assign burst_next     = plan.state == BURST;
  assign ready_next     = plan.ready;
  assign excursion_next = plan.excursion;
  assign direction_next = plan.direction;
  assign prop_on_next   = plan.prop_on;
  assign count_move     = plan.count;
  assign guard_move     = plan.guard;

  assign wake_timer_next = plan.wake_tick ? wake_timer + 3'd1 : wake_timer;

  always_comb
    case (guard_move)
      GUARD_CLEAR: guard_count_next = '0;
      GUARD_TICK:  guard_count_next = guard_count + 5'd1;
      default:     guard_count_next = guard_count;
    endcase

  always_comb
    case (count_move)
      COUNT_CLEAR:    step_count_next = '0;
      COUNT_UP:       step_count_next = step_count + 9'sd1;
      COUNT_DOWN:     step_count_next = step_count - 9'sd1;
      COUNT_SET_UP:   step_count_next = 9'sd1;
      COUNT_SET_DOWN: step_count_next = -9'sd1;
      default:        step_count_next = step_count;
    endcase

  always_comb
    case (count_move)
      COUNT_CLEAR:    rollback_next = '0;
      COUNT_UP:       rollback_next = halved(step_count + 9'sd1);
      COUNT_DOWN:     rollback_next = halved(step_count - 9'sd1);
      COUNT_SET_UP:   rollback_next = halved(9'sd1);
      COUNT_SET_DOWN: rollback_next = halved(-9'sd1);
      default:        rollback_next = rollback_units;
    endcase

  // The burst timer wraps to zero on the last cycle and the sum clears
  // there, so a new burst needs neither clocked on its first edge.
  always_comb begin
    burst_timer_next = burst_timer;
    code_sum_next    = code_sum;
    if (state == BURST) begin
      burst_timer_next = burst_timer + 7'd1;
      if (burst_final)
        code_sum_next = '0;
      else if (burst_timer >= 7'(BURST_CYCLES - AVERAGE_CYCLES - 1))
        code_sum_next = code_sum + 17'(array_code);
    end
  end

  // thermometer shift registers
  // Each move has its own select bit, taken from the eight rows by the late
  // bits. The late bits then pass one mux and one AND-OR on their way to the
  // codes, and the move is never decoded after them. The rows and the select
  // bits are kept through synthesis, because ABC does not see the late
  // arrival and otherwise folds the mux deep into the row logic.
  (* keep *) logic [3:0] coarse_rows [8];
  (* keep *) logic [7:0] fine_rows [8];
  (* keep *) logic [3:0] coarse_take;
  (* keep *) logic [7:0] fine_take;
  logic [63:0] coarse_next;
  logic [6:0]  coarse_count_next;
  logic [31:0] fine_next;

  for (genvar row = 0; row < 8; row++) begin : row_moves
    plan_t option;

    assign option           = plans[row];
    assign coarse_rows[row] = 4'b1 << option.coarse;
    assign fine_rows[row]   = 8'b1 << option.fine;
  end

  assign coarse_take = coarse_rows[late_row];
  assign fine_take   = fine_rows[late_row];

  assign coarse_next = {64{coarse_take[COARSE_HOLD]}} & coarse_bits
                     | {64{coarse_take[COARSE_RAISE]}} & ((coarse_bits << 1) | 64'd1)
                     | {64{coarse_take[COARSE_LOWER]}} & (coarse_bits >> 1)
                     | {64{coarse_take[COARSE_LOAD]}} & coarse_load;

  assign coarse_count_next = {7{coarse_take[COARSE_HOLD]}} & coarse_count
                           | {7{coarse_take[COARSE_RAISE]}} & (coarse_count + 7'd1)
                           | {7{coarse_take[COARSE_LOWER]}} & (coarse_count - 7'd1)
                           | {7{coarse_take[COARSE_LOAD]}} & coarse_load_count;

  assign fine_next = {32{fine_take[FINE_HOLD]}} & fine
                   | {32{fine_take[FINE_RAISE]}} & ((fine << 1) | 32'd1)
                   | {32{fine_take[FINE_LOWER]}} & (fine >> 1)
                   | {32{fine_take[FINE_JUMP_UP]}} & ((fine << 16) | 32'h0000_ffff)
                   | {32{fine_take[FINE_JUMP_DOWN]}} & (fine >> 16)
                   | {32{fine_take[FINE_CARRY_UP]}} & 32'h0001_ffff
                   | {32{fine_take[FINE_CARRY_DOWN]}} & 32'h0000_7fff
                   | {32{fine_take[FINE_LOAD]}} & fine_load;

  // gated clocks
  // Each enable covers every cycle on which its registers can change. The
  // captured comparator bits settle half a period before the gate closes,
  // so they enter each enable through one or two gates only.
  logic       fine_phase, tune_exit;
  logic [3:0] fine_edge_group, carry_group, fine_enable;
  logic       mode_enable, direction_enable, coarse_enable, burst_enable;
  logic       mode_clk, direction_clk, coarse_clk, burst_clk;
  logic [3:0] fine_clk;

  assign fine_phase = state == GUARD || state == TUNE;
  assign tune_exit  = state == TUNE && window_out;

  for (genvar group = 0; group < 4; group++) begin : edge_group
    assign fine_edge_group[group] = |{fine_top[8*group +: 8], fine_gap[8*group +: 8]};
  end

  assign carry_group = {{2{fine_full && !coarse_full}}, {2{fine_empty && !coarse_empty}}};

  assign mode_enable      = state != TUNE || window_out;
  assign direction_enable = fine_phase && fine_due || state == BURST || state == WAKE || tune_exit;
  assign coarse_enable    = state == WAKE || state == BURST || tune_exit
                            || fine_phase && fine_due && (fine_full || fine_empty);
  assign burst_enable     = state == BURST;
  assign fine_enable      = {4{state == BURST}}
                            | {4{fine_phase && fine_due}} & (fine_edge_group | carry_group)
                            | {4{tune_exit && (coarse_full || coarse_empty)}};

  weirlane_clock_gate mode_gate (.clk, .enable(mode_enable), .gated_clk(mode_clk));
  weirlane_clock_gate direction_gate (.clk, .enable(direction_enable), .gated_clk(direction_clk));
  weirlane_clock_gate coarse_gate (.clk, .enable(coarse_enable), .gated_clk(coarse_clk));
  weirlane_clock_gate burst_gate (.clk, .enable(burst_enable), .gated_clk(burst_clk));

  // Only the group holding the thermometer edge is clocked on a fine step,
  // with its neighbour when the edge sits on a group boundary.
  for (genvar group = 0; group < 4; group++) begin : fine_group
    logic [7:0] bits;

    weirlane_clock_gate gate (
      .clk, .enable(fine_enable[group]), .gated_clk(fine_clk[group]));

    always_ff @(posedge fine_clk[group] or negedge rst_sync_n)
      if (!rst_sync_n)
        bits <= '0;
      else
        bits <= fine_next[8*group +: 8];

    assign fine[8*group +: 8] = bits;
  end

  // mode and rollback count
  always_ff @(posedge mode_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state          <= WAKE;
      burst          <= 1'b0;
      ready          <= 1'b0;
      wake_timer     <= '0;
      guard_count    <= '0;
      step_count     <= '0;
      rollback_units <= '0;
      excursion      <= 1'b0;
    end else begin
      state          <= state_next;
      burst          <= burst_next;
      ready          <= ready_next;
      wake_timer     <= wake_timer_next;
      guard_count    <= guard_count_next;
      step_count     <= step_count_next;
      rollback_units <= rollback_next;
      excursion      <= excursion_next;
    end

  // direction of the latest fine step
  always_ff @(posedge direction_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      direction <= 1'b0;
      prop_on   <= 1'b0;
    end else begin
      direction <= direction_next;
      prop_on   <= prop_on_next;
    end

  // coarse
  always_ff @(posedge coarse_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      coarse_bits  <= '0;
      coarse_count <= '0;
    end else begin
      coarse_bits  <= coarse_next;
      coarse_count <= coarse_count_next;
    end

  // burst timer and sum
  always_ff @(posedge burst_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      burst_timer <= '0;
      code_sum    <= '0;
    end else begin
      burst_timer <= burst_timer_next;
      code_sum    <= code_sum_next;
    end

  // array view of the coarse code
  // In burst the array sees one more coarse unit while the latest UP is
  // high, which damps the burst around the held code.
  assign boost  = burst && direction && !coarse_full;
  assign coarse = boost ? (coarse_bits << 1) | 64'd1 : coarse_bits;

  // array view of the fine code
  // prop_on clears during a burst, and BURST hides it from the first edge
  always_comb
    if (!prop_on || burst)
      fine_array = fine;
    else if (direction)
      fine_array = (fine << PROP) | 32'((64'd1 << PROP) - 64'd1);
    else
      fine_array = fine >> PROP;

endmodule
