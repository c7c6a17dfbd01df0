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
  output logic        main_en,
  output logic        awake
);

  typedef enum logic [1:0] {WAKE, BURST, GUARD, TUNE} state_t;
  typedef enum logic [1:0] {COARSE_HOLD, COARSE_RAISE, COARSE_LOWER, COARSE_LOAD} coarse_move_t;
  typedef enum logic [2:0] {
    FINE_HOLD, FINE_STEP, FINE_JUMP_UP, FINE_JUMP_DOWN, FINE_CARRY_UP, FINE_CARRY_DOWN, FINE_LOAD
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
  assign awake      = release_sync[1];

  // registers
  state_t            state;
  logic [2:0]        wake_timer;
  logic [4:0]        guard_count;
  logic              direction;
  logic              burst_up;
  logic              prop_on;
  logic [63:0]       coarse_bits;
  logic [6:0]        coarse_count;
  logic [31:0]       fine_stored;
  (* keep *) logic [31:0] fine;
  logic              jump_pending;
  logic [6:0]        burst_timer;
  logic signed [8:0] step_count;
  logic signed [8:0] rollback_units;
  logic              excursion;
  logic [16:0]       code_sum;
  logic              boost;

  logic fine_phase, step_due, window_out;

  // fine code
  // A window exit in fine tuning with COARSE at an end moves FINE by 16 on
  // that edge. The fine register is not clocked on an exit, so the move is
  // held in jump_pending for one cycle, toward the UP taken on the exit, and
  // the first burst edge writes it into the register. The logic of the fine
  // steps and of the proportional term reads the register itself, which is
  // the same in guard and fine tuning.
  always_comb
    if (!jump_pending)
      fine = fine_stored;
    else if (burst_up)
      fine = (fine_stored << 16) | 32'h0000_ffff;
    else
      fine = fine_stored >> 16;

  // fine-step edges
  // CLK_FINE is high in the cycle before each fine-step edge. No flop
  // samples it. It reaches only the fine gate, the busy gate's latch and
  // MAIN_EN. It changes on the rising edge, so it must reach the two gates
  // after the clock has, which the flow's hold repair provides.
  assign fine_phase = state == GUARD || state == TUNE;
  assign step_due   = fine_phase && clk_fine;
  assign window_out = high || low;

  // The main comparator decides on the edge before each fine step and holds
  // its decision through the step.
  assign main_en = !step_due;

  // fine code in binary, from its thermometer edge
  // The sum covers the second half of a burst, where jump_pending is low, so
  // it reads the register. The rollback and the loads read the fine code.
  // Both read it only in burst, so that their logic stays still through the
  // fine steps.
  logic [3:0]  fine_low;
  logic [5:0]  fine_count;
  logic [31:0] summed_fine, burst_fine;

  for (genvar i = 0; i < 32; i++) begin : burst_bit
    weirlane_isolate summed_gate (
      .signal(fine_stored[i]), .enable(state == BURST), .isolated(summed_fine[i]));
    weirlane_isolate burst_gate (.signal(fine[i]), .enable(state == BURST), .isolated(burst_fine[i]));
  end

  always_comb begin
    fine_low = '0;
    for (int i = 0; i < 32; i++)
      if (summed_fine[i] && (i == 31 || !summed_fine[(i + 1) % 32]))
        fine_low |= 4'(i + 1);
  end

  // The top two bits are read from the thermometer directly, because they
  // enter the burst sum ahead of its carry chain.
  assign fine_count = {summed_fine[31], summed_fine[15] && !summed_fine[31], fine_low};

  // code limits
  logic coarse_full, coarse_empty, fine_full, fine_empty, fine_at_end;
  logic can_rise, can_fall;

  assign coarse_full  = coarse_bits[63];
  assign coarse_empty = !coarse_bits[0];
  assign fine_full    = fine[31];
  assign fine_empty   = !fine[0];
  assign can_rise     = !(coarse_full && fine_full);
  assign can_fall     = !(coarse_empty && fine_empty);
  assign fine_at_end  = fine_full || fine_empty;

  // fine register clock enables, by bit and by group
  // On a fine step only the bit that changes is clocked: the gap bit while
  // UP is high, the top bit while it is low. Every bit is clocked in burst,
  // and the half that a carry rewrites when the fine code is at an end.
  // The gates hold their clocks high while shut, so an enable may change
  // only while the fine clock is high. The fine bits and the mode registers
  // change on edges where it pulses. UP changes just after the edges on
  // which the main comparator decides, and in guard and fine tuning those
  // are the edges between fine steps, where the fine clock stays high.
  // A bit is the top or the gap where its two neighbours differ, and a group
  // holds one where the bits beside the group differ. UP reaches only the
  // groups that hold one, through a gate for each half of the group, which
  // keeps the enables within the high phase of the fine clock after a burst.
  logic [31:0] fine_top, fine_gap, fine_bit_enable;
  logic [3:0]  fine_group_edge, fine_group_enable;
  logic [7:0]  up_half;
  logic [33:0] fine_padded;

  assign fine_padded = {1'b0, fine_stored, 1'b1};

  for (genvar group = 0; group < 4; group++) begin : fine_enable_group
    logic group_gap, group_top;

    assign fine_group_edge[group] = fine_padded[8*group] && !fine_padded[8*group + 9];

    for (genvar half = 0; half < 2; half++) begin : up_side
      weirlane_isolate up_gate (
        .signal(up), .enable(fine_group_edge[group]), .isolated(up_half[2*group + half]));
    end

    assign group_gap = fine_padded[8*group] && !fine_padded[8*group + 8];
    assign group_top = fine_padded[8*group + 1] && !fine_padded[8*group + 9];
    assign fine_group_enable[group] = !fine_phase || (group < 2 ? !fine_stored[0] : fine_stored[31])
                                      || (up_half[2*group] ? group_gap : group_top);
  end

  for (genvar i = 0; i < 32; i++) begin : fine_edge_bit
    assign fine_top[i] = fine_padded[i + 1] && !fine_padded[i + 2];
    assign fine_gap[i] = fine_padded[i] && !fine_padded[i + 1];
    assign fine_bit_enable[i] = !fine_phase || (i < 16 ? !fine_stored[0] : fine_stored[31])
                                || (up_half[i / 4] ? fine_gap[i] : fine_top[i]);
  end

  // average of 64 array codes, split so FINE sits near mid-range
  // The sum covers the 64 cycles before the last two. Each cycle's code is
  // registered first and added on the next edge, so neither the encoder of
  // the fine code nor the adder stands in one cycle with the other, and the
  // last edge loads from registers. It includes the boost, so the duty of
  // the dither gives the load between two coarse codes.
  logic [10:0] array_code, summed_code, average, average_less;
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
      rolled_fine_bits = (burst_fine << 16) | 32'h0000_ffff;
    else if (coarse_sum < -10'sd1)
      rolled_fine_bits = '0;
    else if (coarse_sum == -10'sd1)
      rolled_fine_bits = burst_fine >> 16;
    else
      rolled_fine_bits = burst_fine;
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
  // The comparator bits arrive about a third of the way into the cycle.
  // The decision is therefore made for all four values of the window bit and
  // UP from registers alone, and the two late bits only select a row. In
  // guard and fine tuning every row takes the fine step, because those
  // registers are clocked on the fine-step edge alone.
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
    logic         prop_on;
    logic         jump;
  } plan_t;

  plan_t      plans [4];
  plan_t      plan;
  logic       outside;
  logic [1:0] late_row;

  // UP selects a row only where the rows differ, so that it stays out of
  // the table through the fine steps.
  logic up_row;

  always_comb
    for (int row = 0; row < 4; row++) begin : decide
      plan_t entry;
      logic  row_outside, rise, take_step, moves;

      // in wake the window bit is LOW alone
      {row_outside, rise} = 2'(row);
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
      entry.prop_on   = state == BURST ? 1'b0 : prop_on;
      entry.jump      = 1'b0;

      case (state)
        WAKE:
          if (!row_outside) begin
            entry.coarse    = COARSE_LOAD;
            entry.state     = BURST;
            entry.count     = COUNT_CLEAR;
            entry.excursion = 1'b0;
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
          end else if (row_outside) begin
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

        GUARD, TUNE:
          if (state == TUNE && row_outside) begin
            take_step       = 1'b1;
            entry.state     = BURST;
            entry.excursion = 1'b1;
            if (!moves)
              entry.count = COUNT_CLEAR;
            else if (rise)
              entry.count = COUNT_SET_UP;
            else
              entry.count = COUNT_SET_DOWN;
          end else begin
            entry.prop_on = 1'b1;

            // fine step, carrying into coarse at either end
            // Away from the ends both rows take the same step move, whose
            // value follows UP at the thermometer edge only.
            entry.fine = FINE_STEP;
            if (rise && fine_full) begin
              entry.fine = FINE_HOLD;
              if (!coarse_full) begin
                entry.coarse = COARSE_RAISE;
                entry.fine   = FINE_CARRY_UP;
              end
            end
            if (!rise && fine_empty) begin
              entry.fine = FINE_HOLD;
              if (!coarse_empty) begin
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
        if (state == TUNE && entry.fine != FINE_HOLD) begin
          entry.fine = FINE_HOLD;
          entry.jump = 1'b1;
        end
      end

      plans[row] = entry;
    end

  assign outside  = state == WAKE ? low : window_out;

  weirlane_isolate up_row_gate (
    .signal(up), .enable(window_out || fine_at_end || !fine_phase), .isolated(up_row));
  assign late_row = {outside, up_row};
  assign plan     = plans[late_row];

  // register updates from the selected row
  state_t            state_next;
  logic              burst_next, ready_next, excursion_next, prop_on_next, jump_next;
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
  assign prop_on_next   = plan.prop_on;
  assign jump_next      = plan.jump;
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
    burst_timer_next = burst_timer + 7'd1;
    code_sum_next    = code_sum;
    if (burst_final)
      code_sum_next = '0;
    else if (burst_timer >= 7'(BURST_CYCLES - AVERAGE_CYCLES - 1))
      code_sum_next = code_sum + 17'(summed_code);
  end

  // thermometer shift registers
  // Each move has its own select bit, taken from the four rows by the late
  // bits. The late bits then pass one mux and one AND-OR on their way to the
  // codes, and the move is never decoded after them. The rows and the select
  // bits are kept through synthesis, because ABC does not see the late
  // arrival and otherwise folds the mux deep into the row logic.
  (* keep *) logic [3:0] coarse_rows [4];
  (* keep *) logic [6:0] fine_rows [4];
  (* keep *) logic [3:0] coarse_take;
  (* keep *) logic [6:0] fine_take;
  logic [63:0] coarse_next;
  logic [6:0]  coarse_count_next;
  logic [31:0] fine_stepped, fine_next;

  for (genvar row = 0; row < 4; row++) begin : row_moves
    plan_t option;

    assign option           = plans[row];
    assign coarse_rows[row] = 4'b1 << option.coarse;
    assign fine_rows[row]   = 7'b1 << option.fine;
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

  // one fine unit toward UP: the gap bit sets or the top bit clears
  // Only the one that UP selects is clocked, so neither needs UP itself.
  assign fine_stepped = fine_gap | fine_stored & ~fine_top;

  assign fine_next = {32{fine_take[FINE_HOLD]}} & fine
                   | {32{fine_take[FINE_STEP]}} & fine_stepped
                   | {32{fine_take[FINE_JUMP_UP]}} & ((burst_fine << 16) | 32'h0000_ffff)
                   | {32{fine_take[FINE_JUMP_DOWN]}} & (burst_fine >> 16)
                   | {32{fine_take[FINE_CARRY_UP]}} & 32'h0001_ffff
                   | {32{fine_take[FINE_CARRY_DOWN]}} & 32'h0000_7fff
                   | {32{fine_take[FINE_LOAD]}} & fine_load;

  // clock gates on CLK_FAST
  // Apart from the synchronizer, only the busy gate and the fine gate sit
  // on the free-running clock. Each enable covers every edge on which its
  // registers can change. Window exits reach the busy gate from the
  // comparator latches directly, which hold them until the next edge.
  // The fine gate's enable comes from registers and CLK_FINE, which all
  // change just after a rising edge, so it holds the clock high while shut
  // and needs no latch.
  logic busy_enable, fine_enable, coarse_enable, burst_enable;
  logic busy_clk, fine_clk, coarse_clk, burst_clk;
  logic tune_exit, busy_step;

  assign tune_exit = state == TUNE && window_out;

  weirlane_isolate busy_step_gate (
    .signal(clk_fine), .enable(state == GUARD || state == TUNE && fine_at_end), .isolated(busy_step));

  assign busy_enable = state == WAKE || state == BURST || tune_exit || busy_step;
  assign fine_enable = state == BURST || step_due;

  weirlane_clock_gate busy_gate (.clk, .enable(busy_enable), .gated_clk(busy_clk));
  weirlane_clock_hold fine_gate (.clk, .enable(fine_enable), .gated_clk(fine_clk));

  // gates behind the busy gate
  // Their clock stays low in steady fine tuning, so they draw nothing there.
  assign coarse_enable = state == WAKE || state == BURST || tune_exit || fine_at_end;
  assign burst_enable  = state == BURST;

  weirlane_clock_gate coarse_gate (.clk(busy_clk), .enable(coarse_enable), .gated_clk(coarse_clk));
  weirlane_clock_gate burst_gate (.clk(busy_clk), .enable(burst_enable), .gated_clk(burst_clk));

  // fine register, clocked by group and by bit
  (* keep *) logic [3:0] fine_group_clk;

  for (genvar group = 0; group < 4; group++) begin : fine_group
    weirlane_clock_hold gate (
      .clk(fine_clk), .enable(fine_group_enable[group]), .gated_clk(fine_group_clk[group]));

    for (genvar index = 0; index < 8; index++) begin : fine_bit
      (* keep *) logic bit_clk;
      logic            stored;

      weirlane_clock_hold gate (
        .clk(fine_group_clk[group]), .enable(fine_bit_enable[8*group + index]), .gated_clk(bit_clk));

      always_ff @(posedge bit_clk or negedge rst_sync_n)
        if (!rst_sync_n)
          stored <= 1'b0;
        else
          stored <= fine_next[8*group + index];

      assign fine_stored[8*group + index] = stored;
    end
  end

  // direction of the latest fine step, for the proportional term
  // The flop is clocked only when UP differs from it. UP changes while the
  // fine clock is high, as above, and the flop on an edge where it pulses.
  logic direction_clk;

  weirlane_clock_hold turn_gate (.clk(fine_clk), .enable(up != direction), .gated_clk(direction_clk));

  always_ff @(posedge direction_clk or negedge rst_sync_n)
    if (!rst_sync_n)
      direction <= 1'b0;
    else
      direction <= up;

  // mode and rollback count
  always_ff @(posedge busy_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state          <= WAKE;
      burst          <= 1'b0;
      ready          <= 1'b0;
      wake_timer     <= '0;
      guard_count    <= '0;
      step_count     <= '0;
      rollback_units <= '0;
      excursion      <= 1'b0;
      prop_on        <= 1'b0;
      jump_pending   <= 1'b0;
      burst_up       <= 1'b0;
    end else begin
      state          <= state_next;
      burst          <= burst_next;
      ready          <= ready_next;
      wake_timer     <= wake_timer_next;
      guard_count    <= guard_count_next;
      step_count     <= step_count_next;
      rollback_units <= rollback_next;
      excursion      <= excursion_next;
      prop_on        <= prop_on_next;
      jump_pending   <= jump_next;
      burst_up       <= up;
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
      summed_code <= '0;
    end else begin
      burst_timer <= burst_timer_next;
      code_sum    <= code_sum_next;
      summed_code <= array_code;
    end

  // array view of the coarse code
  // In burst the array sees one more coarse unit while the latest UP is
  // high, which damps the burst around the held code.
  assign boost  = burst && burst_up && !coarse_full;
  assign coarse = boost ? (coarse_bits << 1) | 64'd1 : coarse_bits;

  // array view of the fine code
  // FINE + PROP toward up is FINE - PROP with the bits below FINE + PROP set,
  // so direction reaches only the bits around the thermometer edge.
  // prop_on clears during a burst, and BURST hides it from the first edge.
  // direction also reaches only the groups where the two differ.
  logic [31:0] fine_less, fine_more, fine_around;
  logic [3:0]  direction_group;

  assign fine_less   = fine_stored >> PROP;
  assign fine_more   = (fine_stored << PROP) | 32'((64'd1 << PROP) - 64'd1);
  assign fine_around = fine_more & ~fine_less;

  for (genvar group = 0; group < 4; group++) begin : fine_view
    weirlane_isolate direction_gate (
      .signal(direction), .enable(|fine_around[8*group +: 8]), .isolated(direction_group[group]));

    assign fine_array[8*group +: 8] = !prop_on || burst ? fine[8*group +: 8]
                                    : fine_less[8*group +: 8]
                                      | {8{direction_group[group]}} & fine_more[8*group +: 8];
  end

endmodule
