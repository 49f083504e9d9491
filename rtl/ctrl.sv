`timescale 1ns / 1ps

// Sequencer, tracking loop and lock detector of the walphase delay line, on the
// update clock. We count one reference period with the TDC, check kept or preset
// codes against that count or move to a start code taken from it, climb to the first
// early-to-late turn, and then follow the detector one fine step at a time. Recounts, a
// watchdog and the ends of the TDC table and of the line restart the search or raise err.
// Every update that moves the code toggles load, which opens the stages' code latches for
// one reference cycle once the new code has settled on the lines; a move that shortens the
// line by more than a climb step is made with the line stopped instead. out_en opens the
// phase outputs while lock is high, and in override once the host's code is in the line.
module ctrl #(
  parameter int RECHECK_UPDATES = 64,
  parameter int LOCK_UPDATES = 4,
  parameter int WATCHDOG_UPDATES = 64,
  parameter int RUN_STEP = 4,
  parameter int RANGE_OVERLAP = 1
) (
  input  logic        uclk,
  input  logic        reset_n,

  // Register block, already synchronised
  input  logic        enable,
  input  logic        standby,
  input  logic        override,
  input  logic        preset,
  input  logic [2:0]  code_range,
  input  logic [2:0]  code_coarse,
  input  logic [4:0]  code_fine,
  input  logic [4:0]  k,
  input  logic        monitor_fault,

  // Detector and TDC
  input  logic        early,
  input  logic        late,
  input  logic        win,
  input  logic [21:0] tdc_q,
  output logic        tdc_arm,

  // Harmonic check, sampled on t0 and retimed half a period later like the detector
  input  logic        line_long,
  input  logic        line_short,

  // Codes to the line
  output logic [6:0]  range_t,
  output logic [3:0]  coarse_t,
  output logic [4:0]  fine_b,
  output logic        load,

  // Line gate and output enable
  output logic        line_run,
  output logic        line_hold,
  output logic        out_en,

  // Status
  output logic [2:0]  range,
  output logic [2:0]  coarse,
  output logic [4:0]  fine,
  output logic        lock,
  output logic        err,
  output logic        standby_ack,
  output logic [2:0]  state,
  output logic [2:0]  cause,
  output logic [4:0]  count
);

  localparam logic [2:0] RESET    = 3'd0;
  localparam logic [2:0] MEASURE  = 3'd1;
  localparam logic [2:0] CHECK    = 3'd2;
  localparam logic [2:0] RANGE    = 3'd3;
  localparam logic [2:0] TRACK    = 3'd4;
  localparam logic [2:0] MAINTAIN = 3'd5;
  localparam logic [2:0] HOLD     = 3'd6;
  localparam logic [2:0] ERROR    = 3'd7;

  // Bits of cause
  localparam int TABLE_END = 0;
  localparam int TRACK_END = 1;
  localparam int WATCHDOG = 2;

  localparam int TIMER_BITS = $clog2(RECHECK_UPDATES);
  localparam int RUN_BITS = $clog2(LOCK_UPDATES + 1);
  localparam int WATCHDOG_BITS = $clog2(WATCHDOG_UPDATES);

  // A code is {range, coarse, fine}, 3 + 3 + 5 bits
  typedef logic [10:0] code_t;

  // TDC count and decode

  function automatic logic [4:0] popcount(input logic [21:0] bits);
    logic [4:0] total;
    total = 5'd0;
    for (int i = 0; i < 22; i++)
      total = total + {4'd0, bits[i]};
    return total;
  endfunction

  // Start code for each TDC count, and the window of accepted kept codes in sixteenths of
  // a range unit above code 0, as {range, coarse, low, high}. The table is made by
  // build_table in tests/test_decode.py from the TDC and stage bench figures at slow, tt
  // and fast, and a test checks that it is the one here. Counts from TABLE_END_COUNT on
  // are past the line's reach.
  localparam logic [4:0] TABLE_END_COUNT = 5'd21;

  // Below LOW_END_COUNT the bottom of range 0 may lie more than one and a half periods out,
  // where the detector reads early and track would climb to two periods, so such counts
  // are err as well. Below FIRST_REACH_COUNT the reference is faster than the shortest line
  // at every corner, so a late at the bottom of range 0 means err; from it on, that late is
  // the half-period crossing and is climbed over.
  localparam logic [4:0] LOW_END_COUNT = 5'd3;
  localparam logic [4:0] FIRST_REACH_COUNT = 5'd4;

  // From FIRST_REACH_COUNT on, every code up to NEAR_START coarse steps above the start
  // code (fine at any value) lies below one and a half periods at every corner, so an early
  // there means the line is shorter than one period.
  localparam logic [5:0] NEAR_START = 6'd2;

  function automatic logic [21:0] decode(input logic [4:0] count_value);
    case (count_value)
      5'd0:  return {3'd0, 3'd0, 8'd1, 8'd0};
      5'd1:  return {3'd0, 3'd0, 8'd1, 8'd0};
      5'd2:  return {3'd0, 3'd0, 8'd1, 8'd0};
      5'd3:  return {3'd0, 3'd0, 8'd1, 8'd0};
      5'd4:  return {3'd0, 3'd0, 8'd2, 8'd14};
      5'd5:  return {3'd0, 3'd1, 8'd7, 8'd22};
      5'd6:  return {3'd0, 3'd3, 8'd15, 8'd30};
      5'd7:  return {3'd1, 3'd1, 8'd22, 8'd38};
      5'd8:  return {3'd1, 3'd3, 8'd30, 8'd46};
      5'd9:  return {3'd2, 3'd1, 8'd37, 8'd53};
      5'd10: return {3'd2, 3'd3, 8'd45, 8'd61};
      5'd11: return {3'd3, 3'd1, 8'd53, 8'd69};
      5'd12: return {3'd3, 3'd2, 8'd60, 8'd77};
      5'd13: return {3'd4, 3'd0, 8'd68, 8'd84};
      5'd14: return {3'd4, 3'd2, 8'd75, 8'd92};
      5'd15: return {3'd5, 3'd0, 8'd83, 8'd100};
      5'd16: return {3'd5, 3'd2, 8'd90, 8'd107};
      5'd17: return {3'd6, 3'd0, 8'd98, 8'd115};
      5'd18: return {3'd6, 3'd2, 8'd105, 8'd118};
      5'd19: return {3'd7, 3'd0, 8'd1, 8'd0};
      5'd20: return {3'd7, 3'd2, 8'd1, 8'd0};
      default: return {3'd7, 3'd0, 8'd1, 8'd0};
    endcase
  endfunction

  function automatic logic [5:0] start_of(input logic [4:0] count_value);
    logic [21:0] entry;
    entry = decode(count_value);
    return entry[21:16];
  endfunction

  function automatic logic [7:0] window_low(input logic [4:0] count_value);
    logic [21:0] entry;
    entry = decode(count_value);
    return entry[15:8];
  endfunction

  function automatic logic [7:0] window_high(input logic [4:0] count_value);
    logic [21:0] entry;
    entry = decode(count_value);
    return entry[7:0];
  endfunction

  function automatic logic table_end(input logic [4:0] count_value);
    return count_value >= TABLE_END_COUNT || count_value < LOW_END_COUNT;
  endfunction

  // Position of a code in 64ths of a range unit, 64 r + 16 c + 16 f / K, where 16 / K is
  // f times 1024 / K over 64, and 1024 / K comes from a table
  function automatic logic [6:0] reciprocal(input logic [4:0] k_value);
    case (k_value)
      5'd16: return 7'd64;
      5'd17: return 7'd60;
      5'd18: return 7'd57;
      5'd19: return 7'd54;
      5'd20: return 7'd51;
      5'd21: return 7'd49;
      5'd22: return 7'd47;
      5'd23: return 7'd45;
      5'd24: return 7'd43;
      5'd25: return 7'd41;
      5'd26: return 7'd39;
      5'd27: return 7'd38;
      5'd28: return 7'd37;
      5'd29: return 7'd35;
      5'd30: return 7'd34;
      5'd31: return 7'd33;
      default: return 7'd64;
    endcase
  endfunction

  function automatic logic [9:0] position(input code_t code, input logic [6:0] per_k);
    logic [11:0] fine_part;
    fine_part = {7'd0, code[4:0]} * {5'd0, per_k};
    return {1'b0, code[10:8], 6'd0} + {3'd0, code[7:5], 4'd0} + {4'd0, fine_part[11:6]};
  endfunction

  // Code moves

  function automatic logic [5:0] coarse_index(input code_t code);
    return {1'b0, code[10:8], 2'b00} + {3'b000, code[7:5]};
  endfunction

  // A step of size fine steps up or down. Where fine runs out we exchange it for a
  // coarse step, and at a coarse end for a range step, if a carry is allowed. Coarse 4
  // of range r is longer than coarse 0 of range r+1 by about RANGE_OVERLAP fine steps,
  // so a range carry lands on coarse 1 or 3 with fine corrected by that much. The range
  // units differ by up to 10 ps a stage, and 1 gives the smallest worst landing over the
  // stage bench's boundaries at the three corners (44, 50 and 40 ps of line at tt, slow
  // and fast, against 64, 80 and 47 ps for 4).
  // Returns {ranged, blocked, carried, code}.
  function automatic logic [13:0] move(input code_t code, input logic up, input logic [3:0] size,
                                       input logic carry, input logic [4:0] k_value);
    logic [2:0] r, c;
    logic signed [7:0] x, k_signed, overlap;
    logic blocked, carried, ranged;
    r = code[10:8];
    c = code[7:5];
    ranged = 1'b0;
    k_signed = $signed({3'b000, k_value});
    overlap = 8'(RANGE_OVERLAP);
    if (up)
      x = $signed({3'b000, code[4:0]}) + $signed({4'b0000, size});
    else
      x = $signed({3'b000, code[4:0]}) - $signed({4'b0000, size});
    blocked = 1'b0;
    carried = 1'b0;
    if (x > 8'sd31) begin
      if (carry && c < 3'd4) begin
        c = c + 3'd1;
        x = x - k_signed;
        carried = 1'b1;
      end else if (carry && r < 3'd7) begin
        r = r + 3'd1;
        c = 3'd1;
        x = x + overlap - k_signed;
        carried = 1'b1;
        ranged = 1'b1;
      end else begin
        blocked = code[4:0] == 5'd31;
        x = 8'sd31;
      end
    end else if (x < 8'sd0) begin
      if (carry && c > 3'd0) begin
        c = c - 3'd1;
        x = x + k_signed;
        carried = 1'b1;
      end else if (carry && r > 3'd0) begin
        r = r - 3'd1;
        c = 3'd3;
        x = x - overlap + k_signed;
        carried = 1'b1;
        ranged = 1'b1;
      end else begin
        blocked = code[4:0] == 5'd0;
        x = 8'sd0;
      end
    end
    return {ranged, blocked, carried, r, c, x[4:0]};
  endfunction

  // Whether a move from code to target lengthens the line or shortens it by at most a climb
  // step, so that it can be made on the running line. K fine steps make one coarse step.
  function automatic logic gentle(input code_t code, input code_t target, input logic [4:0] k_value,
                                  input logic [3:0] climb);
    logic [5:0] index, target_index;
    logic [6:0] reach;
    index = coarse_index(code);
    target_index = coarse_index(target);
    reach = {2'b00, target[4:0]} + {3'b000, climb};
    if (target_index > index + 6'd1)
      return 1'b1;
    else if (target_index == index + 6'd1)
      return reach + {2'b00, k_value} >= {2'b00, code[4:0]};
    else if (target_index == index)
      return reach >= {2'b00, code[4:0]};
    else
      return 1'b0;
  endfunction

  // {stop, code}: the target at once, or the code kept while a stopped move takes over
  function automatic logic [11:0] approach(input code_t code, input code_t target, input logic [4:0] k_value,
                                           input logic [3:0] climb);
    return gentle(code, target, k_value, climb) ? {1'b0, target} : {1'b1, code};
  endfunction

  // Settings

  logic [4:0] k_value;
  logic [6:0] inverse_k;
  logic [3:0] climb_step;
  code_t      register_code;

  // K and the steps taken from it are registered, which keeps them out of the sequencer's
  // path; a new K takes effect one update later. A K below 16 would let a carry leave fine
  // out of range.
  logic [4:0] k_clamped;

  assign k_clamped = (k < 5'd16) ? 5'd16 : k;

  always_ff @(posedge uclk or negedge reset_n)
    if (!reset_n) begin
      k_value <= 5'd21;
      climb_step <= 4'd10;
    end else begin
      k_value <= k_clamped;
      climb_step <= (k_clamped[4:1] > 4'd12) ? 4'd12 : k_clamped[4:1];
    end

  assign register_code = {code_range, (code_coarse > 3'd4) ? 3'd4 : code_coarse, code_fine};

  // Detector, registered with no logic in front

  logic early_q, late_q, win_q;

  always_ff @(posedge uclk or negedge reset_n)
    if (!reset_n) begin
      early_q <= 1'b0;
      late_q <= 1'b0;
      win_q <= 1'b0;
    end else begin
      early_q <= early;
      late_q <= late;
      win_q <= win;
    end

  // Registers

  logic [2:0]               state_q, state_d;
  code_t                    code_q, code_d;
  code_t                    previous_q, earlier_q;
  logic                     win_before_q;
  code_t                    target_q, target_d;
  logic [4:0]               count_q, count_d;
  logic [5:0]               start_q;
  logic                     arm_q, arm_d;
  logic                     keep_q, keep_d;
  logic                     from_count_q, from_count_d;
  logic [1:0]               blank_q, blank_d;
  logic                     first_q, first_d;
  logic                     stepped_q, stepped_d;
  logic                     seen_early_q, seen_early_d;
  logic                     run_q, run_d;
  logic                     up_q, up_d;
  logic                     aimed_q, aimed_d;
  logic [3:0]               step_q, step_d;
  logic                     swap_q, swap_d;
  logic [RUN_BITS-1:0]      inside_q, inside_d;
  logic [RUN_BITS-1:0]      outside_q, outside_d;
  logic                     lock_q, lock_d;
  logic                     err_q, err_d;
  logic [2:0]               cause_q, cause_d;
  logic [TIMER_BITS-1:0]    timer_q, timer_d;
  logic                     recount_q, recount_d;
  logic                     recheck_q, recheck_d;
  logic [WATCHDOG_BITS-1:0] watchdog_q, watchdog_d;
  logic                     ack_q, ack_d;
  logic                     kept_check_q, kept_check_d;
  logic [9:0]               check_position_q, check_position_d;
  logic                     maintained_q;
  logic [2:0]               stop_q, stop_d;
  code_t                    stop_target_q, stop_target_d;
  logic                     line_run_q, line_run_d;
  logic                     line_hold_q, line_hold_d;
  logic                     out_en_q, out_en_d;

  // The check compares the position of the code in use one update ago with the window of
  // the count, which keeps the multiplier out of the sequencer's path. The code does not
  // move between a count and its check, and a recount's window is wider than a step.
  logic [9:0] position_q;

  always_ff @(posedge uclk or negedge reset_n)
    if (!reset_n) begin
      inverse_k <= reciprocal(5'd23);
      position_q <= '0;
    end else begin
      inverse_k <= reciprocal(k_value);
      position_q <= position(code_q, inverse_k);
    end

  // The detector sample in hand tells about the code before the last update, so it is
  // fresh only when that update left the code alone.
  logic valid, fresh, up_seen, down_seen, agreed;

  assign valid = blank_q == 2'd0;
  assign fresh = previous_q == code_q;
  assign up_seen = early_q && !late_q;
  assign down_seen = late_q && !early_q;
  logic [9:0] checked_position;

  assign checked_position = kept_check_q ? check_position_q : position_q;
  assign agreed = checked_position >= {window_low(count_q), 2'b00}
               && checked_position <= {window_high(count_q), 2'b11};

  // Sequencer

  logic [13:0]         step_move, climb_move, turn_move, resume_move;
  logic [5:0]          judged_index, start_index;
  logic                near_start, near, judged_start, judged_above, settle;
  logic [3:0]          settle_step;
  logic                walking, exiting, entering, left, run, aimed, carry, walk, go_measure, go_range;
  logic                stopping, counted;
  logic [RUN_BITS-1:0] inside_now, outside_now;
  logic [3:0]          step;
  code_t               range_target, reset_target;

  always @* begin
    state_d = state_q;
    code_d = code_q;
    target_d = target_q;
    count_d = count_q;
    arm_d = arm_q;
    keep_d = keep_q;
    from_count_d = from_count_q;
    blank_d = (blank_q != 2'd0) ? blank_q - 2'd1 : 2'd0;
    first_d = first_q;
    stepped_d = stepped_q;
    seen_early_d = seen_early_q;
    run_d = run_q;
    up_d = up_q;
    aimed_d = aimed_q;
    step_d = step_q;
    swap_d = swap_q;
    inside_d = inside_q;
    outside_d = outside_q;
    lock_d = lock_q;
    err_d = err_q;
    cause_d = cause_q;
    timer_d = timer_q;
    recount_d = recount_q;
    recheck_d = 1'b0;
    watchdog_d = watchdog_q;
    ack_d = 1'b0;
    kept_check_d = kept_check_q;
    check_position_d = check_position_q;
    go_measure = 1'b0;
    go_range = 1'b0;
    stopping = 1'b0;
    stop_d = stop_q;
    stop_target_d = stop_target_q;
    line_run_d = line_run_q;
    line_hold_d = line_hold_q;

    // A release waits for an override move to settle, so that the check sees the code kept
    exiting = state_q == HOLD && !standby && !override && enable && fresh;
    walking = state_q == MAINTAIN || (state_q == CHECK && agreed) || exiting;
    entering = 1'b0;
    left = 1'b0;
    counted = 1'b0;
    inside_now = inside_q;
    outside_now = outside_q;
    run = run_q;
    aimed = aimed_q;
    step = step_q;
    carry = 1'b0;
    walk = 1'b0;
    reset_target = preset ? register_code : '0;
    range_target = from_count_q ? {start_q, 5'd0} : target_q;
    step_move = '0;
    climb_move = move(code_q, 1'b1, climb_step, 1'b1, k_value);
    turn_move = '0;
    resume_move = move(previous_q, 1'b1, climb_step, 1'b1, k_value);
    settle = 1'b0;
    settle_step = 4'd1;
    judged_index = coarse_index(previous_q);
    start_index = coarse_index(range_target);
    near_start = judged_index <= start_index + NEAR_START
              && (judged_index > start_index
                  || (judged_index == start_index && previous_q[4:0] > range_target[4:0]));
    near = valid && near_start && count_q >= FIRST_REACH_COUNT;
    judged_start = previous_q == target_q;
    judged_above = judged_index > coarse_index(code_q)
                || (judged_index == coarse_index(code_q) && previous_q[4:0] > code_q[4:0]);

    // Stopped move: the line drains for two updates, the codes move, one held edge loads every
    // stage, and the line restarts. The sequencer stands still meanwhile, requests included, and
    // reads the detector again from the update after the restart.
    if (stop_q != 3'd0) begin
      blank_d = blank_q;
      ack_d = ack_q;
      case (stop_q)
        3'd2: code_d = stop_target_q;
        3'd3: line_hold_d = 1'b1;
        3'd5: begin
          line_run_d = 1'b1;
          line_hold_d = 1'b0;
          blank_d = 2'd1;
        end
        default: ;
      endcase
      stop_d = (stop_q == 3'd5) ? 3'd0 : stop_q + 3'd1;
    end else begin
      case (state_q)
        RESET: begin
          lock_d = 1'b0;
          arm_d = 1'b0;
          {stopping, code_d} = approach(code_q, reset_target, k_value, climb_step);
          stop_target_d = reset_target;
          if (enable && code_d == reset_target) begin
            keep_d = preset;
            go_measure = 1'b1;
          end
        end

        MEASURE: begin
          count_d = popcount(tdc_q);
          arm_d = 1'b0;
          if (keep_q)
            state_d = CHECK;
          else
            go_range = 1'b1;
        end

        CHECK: begin
          if (!agreed)
            go_range = 1'b1;
        end

        RANGE: begin
          if (from_count_q && table_end(count_q)) begin
            err_d = 1'b1;
            cause_d[TABLE_END] = 1'b1;
            state_d = ERROR;
          end else if (near && win_q) begin
            // A code judged inside the window close above the start is at one period, so
            // maintain starts from it
            code_d = previous_q;
            settle = 1'b1;
          end else if (near && up_seen) begin
            // A code that reads early close above the start is already below one period, so
            // track climbs from it instead of from the start
            code_d = resume_move[10:0];
            target_d = range_target;
            from_count_d = 1'b0;
            state_d = TRACK;
            first_d = 1'b0;
            seen_early_d = 1'b1;
          end else begin
            {stopping, code_d} = approach(code_q, range_target, k_value, climb_step);
            stop_target_d = range_target;
            target_d = range_target;
            from_count_d = 1'b0;
            if (code_d == range_target) begin
              state_d = TRACK;
              first_d = 1'b1;
              seen_early_d = 1'b0;
            end
          end
        end

        // The first sample of the start code decides the step-down. Samples of the code before
        // the move arrive before it and count as in RANGE.
        TRACK: begin
          if (valid && first_q && judged_start && down_seen && !stepped_q && target_q != '0) begin
            // Late at the start: the start code may lie above one period, so we step down one
            // range, or to code 0 from inside range 0
            first_d = 1'b0;
            target_d = (target_q[10:8] != 3'd0) ? {target_q[10:8] - 3'd1, target_q[7:5], 5'd0} : '0;
            stepped_d = 1'b1;
            state_d = RANGE;
          end else if (valid && first_q && judged_start && down_seen && !stepped_q
                       && count_q < FIRST_REACH_COUNT) begin
            // Late at the bottom of range 0 with a count below the line's reach: too fast
            err_d = 1'b1;
            cause_d[TRACK_END] = 1'b1;
            state_d = ERROR;
          end else if (valid && win_q && (up_seen || seen_early_q || near)) begin
            // The code judged lies inside the window, so maintain starts from it
            code_d = previous_q;
            settle = 1'b1;
          end else if (valid && down_seen && seen_early_q) begin
            // The turn lies between the last two codes the detector has told us about;
            // we go halfway between them and halve in from there.
            turn_move = move(previous_q, 1'b0, {1'b0, climb_step[3:1]}, 1'b1, k_value);
            code_d = turn_move[10:0];
            settle = 1'b1;
            settle_step = (climb_step + 4'd3) >> 2;
          end else begin
            // A late before any early is the half-period crossing, and is climbed over
            if (valid && judged_start)
              first_d = 1'b0;
            if (valid && up_seen)
              seen_early_d = 1'b1;
            if (near && up_seen && judged_above) begin
              first_d = 1'b0;
              code_d = resume_move[10:0];
            end else if (climb_move[12]) begin
              err_d = 1'b1;
              cause_d[TRACK_END] = 1'b1;
              state_d = ERROR;
            end else
              code_d = climb_move[10:0];
          end
        end

        // Maintain follows the case, since a passed check enters it in the same update
        MAINTAIN: ;

        HOLD: begin
          lock_d = 1'b0;
          arm_d = 1'b0;
          recount_d = 1'b0;
          if (standby)
            ack_d = 1'b1;
          else if (override) begin
            {stopping, code_d} = approach(code_q, register_code, k_value, climb_step);
            stop_target_d = register_code;
          end
          else if (!enable)
            state_d = RESET;
          // Released: maintain starts at once with a run, as after a passed check, while a
          // count runs for the check of the codes we kept (see below)
        end

        default: begin
          lock_d = 1'b0;
          arm_d = 1'b0;
          recount_d = 1'b0;
          ack_d = standby;
        end
      endcase

      // Track and range hand over to maintain with a step that halves from settle_step
      if (settle) begin
        state_d = MAINTAIN;
        run_d = 1'b0;
        up_d = 1'b0;
        step_d = settle_step;
        swap_d = 1'b1;
        inside_d = '0;
        outside_d = '0;
        timer_d = '0;
      end

      // Maintain. Codes that pass the check enter it in the same update with a run: one
      // direction, RUN_STEP fine steps every update, until the detector turns. From then on
      // we step only on a fresh sample, and the code settles to a dither between two
      // neighbours. One carry is allowed before lock.
      if (walking) begin
        entering = state_q == CHECK || exiting;
        inside_now = entering ? '0 : inside_q;
        outside_now = entering ? '0 : outside_q;
        run = entering ? 1'b1 : run_q;
        aimed = entering ? 1'b0 : aimed_q;
        step = entering ? 4'(RUN_STEP) : step_q;
        carry = lock_q || (entering ? 1'b1 : swap_q);
        state_d = MAINTAIN;
        inside_d = inside_now;
        outside_d = outside_now;
        run_d = run;
        aimed_d = aimed;
        step_d = step;
        swap_d = entering ? 1'b1 : swap_q;
        if (entering)
          timer_d = '0;

        // Lock and loss of lock. Before lock only fresh samples count toward a spell outside the
        // window, since a walk that waits for them would otherwise recount on its way in.
        counted = valid && (lock_q || fresh);
        left = counted && !win_q && outside_now == RUN_BITS'(LOCK_UPDATES - 1);
        if (valid) begin
          if (win_q) begin
            outside_d = '0;
            if (inside_now < RUN_BITS'(LOCK_UPDATES))
              inside_d = inside_now + 1'b1;
            if (inside_now >= RUN_BITS'(LOCK_UPDATES - 1))
              lock_d = 1'b1;
          end else begin
            inside_d = '0;
            if (counted && outside_now < RUN_BITS'(LOCK_UPDATES))
              outside_d = outside_now + 1'b1;
            if (outside_now >= RUN_BITS'(LOCK_UPDATES - 1))
              lock_d = 1'b0;
          end
        end

        // Walk
        if (valid && (up_seen || down_seen)) begin
          if (run && !aimed && win_q && previous_q == earlier_q) begin
            // Already inside the window: no run. The sample in hand tells about previous_q, but
            // where that code came with the update before, the sample's edge may be the one
            // that the stages' load window split, old code in some stages and new in the rest
            // (a line far from one period), and its window says nothing: we run instead.
            run_d = 1'b0;
            step_d = 4'd1;
            up_d = up_seen;
            if (fresh) begin
              step_move = move(code_q, up_seen, 4'd1, carry, k_value);
              walk = 1'b1;
            end
          end else if (run && (!aimed || up_seen == up_q)) begin
            aimed_d = 1'b1;
            up_d = up_seen;
            step_move = move(code_q, up_seen, step, carry, k_value);
            walk = 1'b1;
          end else if (run) begin
            // Turn: back to whichever of the last two codes judged was inside the window,
            // or else halfway between them. That may undo the run's carry, so one carry
            // is allowed again.
            run_d = 1'b0;
            up_d = up_seen;
            swap_d = 1'b1;
            step_d = (step > 4'd4) ? (step + 4'd3) >> 2 : 4'd1;
            if (win_q && !win_before_q)
              code_d = previous_q;
            else if (!win_q && win_before_q)
              code_d = earlier_q;
            else begin
              turn_move = move(previous_q, up_seen, {1'b0, step[3:1]}, 1'b1, k_value);
              code_d = turn_move[10:0];
            end
          end else if (fresh) begin
            // A fresh sample that turns us round halves the step, down to one fine step. Inside
            // the window we step by one, since a larger step can leave it.
            step_move = move(code_q, up_seen, win_q ? 4'd1 : step, carry, k_value);
            walk = 1'b1;
            up_d = up_seen;
            if (win_q)
              step_d = 4'd1;
            else if (up_seen != up_q && step > 4'd1)
              step_d = (step + 4'd1) >> 1;
          end else if (!win_q && up_seen == up_q && step == 4'd1) begin
            // Outside the window, a sample that asks for the way we went last time is acted
            // on at once: the code it tells about lay further out, so we go on at most one
            // step past the window's edge, which is narrower than the window.
            step_move = move(code_q, up_seen, step, carry, k_value);
            walk = 1'b1;
          end
        end

        // A carry lands only within the error of K or of the range overlap, which can be
        // more than the window. Before lock we therefore hold the in-window count back, so
        // that lock cannot rise before the first sample of the new code. A range carry can
        // land several fine steps off (the range units differ), so the walk after it starts
        // with a step of four, halved on each turn.
        if (walk) begin
          if (step_move[12])
            go_measure = 1'b1;
          else begin
            code_d = step_move[10:0];
            if (step_move[11] && !lock_q) begin
              swap_d = 1'b0;
              lock_d = 1'b0;
              if (inside_d > RUN_BITS'(LOCK_UPDATES - 2))
                inside_d = RUN_BITS'(LOCK_UPDATES - 2);
            end
            if (step_move[13])
              step_d = 4'd4;
          end
        end

        if (lock_d && !lock_q) begin
          run_d = 1'b0;
          step_d = 4'd1;
          swap_d = 1'b0;
        end

        // Background recount, compared with the code in use at the update after. On a release
        // from standby or override the first count starts at once, and is compared with the
        // position of the code that was kept, since the run may have moved it meanwhile. A
        // loss of lock, or as long a spell outside the window before lock, recounts at once:
        // a reference that jumped past 1.5 periods reads early, and the walk would climb to
        // two periods well before the timer ran out.
        if (exiting) begin
          arm_d = 1'b1;
          recount_d = 1'b1;
          kept_check_d = 1'b1;
          check_position_d = position_q;
        end else if (recount_q) begin
          count_d = popcount(tdc_q);
          arm_d = 1'b0;
          recount_d = 1'b0;
          recheck_d = 1'b1;
        end else if (!entering && (left || timer_q == TIMER_BITS'(RECHECK_UPDATES - 1))) begin
          timer_d = '0;
          arm_d = 1'b1;
          recount_d = 1'b1;
        end else if (!entering)
          timer_d = timer_q + 1'b1;

        if (recheck_q)
          kept_check_d = 1'b0;

        if (recheck_q && !agreed) begin
          code_d = code_q;
          go_measure = 1'b0;
          lock_d = 1'b0;
          arm_d = 1'b0;
          recount_d = 1'b0;
          go_range = 1'b1;
        end

        // Harmonic check. Tap 3 high or tap 5 low at t0's rise puts the line outside 0.8 to
        // 4/3 of a period, where the detector's window can pass for lock (a reference that
        // jumped while locked), so lock drops in this update and we recount. The flags
        // change half a period away from uclk. They count only from the second update in
        // maintain, since after a release the line refills and its first samples read short.
        if (state_q == MAINTAIN && maintained_q && (line_long || line_short)) begin
          code_d = code_q;
          go_range = 1'b0;
          go_measure = 1'b1;
        end
      end

      if (go_measure) begin
        lock_d = 1'b0;
        arm_d = 1'b1;
        recount_d = 1'b0;
        state_d = MEASURE;
      end

      // A failed check starts its move at once, since the count is already in hand
      if (go_range) begin
        state_d = RANGE;
        from_count_d = 1'b1;
        stepped_d = 1'b0;
        if (state_q != MEASURE) begin
          {stopping, code_d} = approach(code_q, {start_q, 5'd0}, k_value, climb_step);
          stop_target_d = {start_q, 5'd0};
        end
      end

      // Watchdog: lock must come within WATCHDOG_UPDATES of reset, standby exit or a loss
      // of lock, whatever falls back in between
      if (state_d == RESET || state_d == HOLD || state_d == ERROR || lock_q)
        watchdog_d = '0;
      else if (watchdog_q == WATCHDOG_BITS'(WATCHDOG_UPDATES - 1)) begin
        err_d = 1'b1;
        cause_d[WATCHDOG] = 1'b1;
        lock_d = 1'b0;
        arm_d = 1'b0;
        recount_d = 1'b0;
        state_d = ERROR;
      end else
        watchdog_d = watchdog_q + 1'b1;

      // Requests from the register block and the monitor
      if (!enable) begin
        err_d = 1'b0;
        cause_d = '0;
        lock_d = 1'b0;
        arm_d = 1'b0;
        recount_d = 1'b0;
        if (standby) begin
          state_d = HOLD;
          code_d = code_q;
          stopping = 1'b0;
          ack_d = 1'b1;
        end else if (state_q != RESET && state_q != HOLD)
          state_d = RESET;
      end else if (monitor_fault && state_q != ERROR) begin
        lock_d = 1'b0;
        arm_d = 1'b0;
        recount_d = 1'b0;
        state_d = ERROR;
      end else if ((standby || override) && state_q != HOLD && state_q != ERROR) begin
        lock_d = 1'b0;
        arm_d = 1'b0;
        recount_d = 1'b0;
        code_d = code_q;
        stopping = 1'b0;
        state_d = HOLD;
      end

      if (stopping) begin
        stop_d = 3'd1;
        line_run_d = 1'b0;
      end
    end

    // The outputs open with lock, and in override once the host's code has stood for an
    // update in the running line
    out_en_d = lock_d || (state_d == HOLD && override && enable && !standby && stop_q == 3'd0
                          && stop_d == 3'd0 && code_q == register_code && code_d == code_q);
  end

  always_ff @(posedge uclk or negedge reset_n)
    if (!reset_n) begin
      state_q <= RESET;
      code_q <= '0;
      previous_q <= '0;
      earlier_q <= '0;
      win_before_q <= 1'b0;
      target_q <= '0;
      count_q <= '0;
      start_q <= '0;
      arm_q <= 1'b0;
      keep_q <= 1'b0;
      from_count_q <= 1'b0;
      blank_q <= 2'd2;
      first_q <= 1'b0;
      stepped_q <= 1'b0;
      seen_early_q <= 1'b0;
      run_q <= 1'b0;
      up_q <= 1'b0;
      aimed_q <= 1'b0;
      step_q <= 4'd1;
      swap_q <= 1'b0;
      inside_q <= '0;
      outside_q <= '0;
      lock_q <= 1'b0;
      err_q <= 1'b0;
      cause_q <= '0;
      timer_q <= '0;
      recount_q <= 1'b0;
      recheck_q <= 1'b0;
      watchdog_q <= '0;
      ack_q <= 1'b0;
      kept_check_q <= 1'b0;
      check_position_q <= '0;
      maintained_q <= 1'b0;
      stop_q <= 3'd0;
      stop_target_q <= '0;
      line_run_q <= 1'b1;
      line_hold_q <= 1'b0;
      out_en_q <= 1'b0;
    end else begin
      state_q <= state_d;
      code_q <= code_d;
      previous_q <= code_q;
      earlier_q <= previous_q;
      win_before_q <= win_q;
      target_q <= target_d;
      count_q <= count_d;
      start_q <= start_of(count_d);
      arm_q <= arm_d;
      keep_q <= keep_d;
      from_count_q <= from_count_d;
      blank_q <= blank_d;
      first_q <= first_d;
      stepped_q <= stepped_d;
      seen_early_q <= seen_early_d;
      run_q <= run_d;
      up_q <= up_d;
      aimed_q <= aimed_d;
      step_q <= step_d;
      swap_q <= swap_d;
      inside_q <= inside_d;
      outside_q <= outside_d;
      lock_q <= lock_d;
      err_q <= err_d;
      cause_q <= cause_d;
      timer_q <= timer_d;
      recount_q <= recount_d;
      recheck_q <= recheck_d;
      watchdog_q <= watchdog_d;
      ack_q <= ack_d;
      kept_check_q <= kept_check_d;
      check_position_q <= check_position_d;
      maintained_q <= state_q == MAINTAIN;
      stop_q <= stop_d;
      stop_target_q <= stop_target_d;
      line_run_q <= line_run_d;
      line_hold_q <= line_hold_d;
      out_en_q <= out_en_d;
    end

  // Thermometer lines from their own flops, so that they never glitch

  always_ff @(posedge uclk or negedge reset_n)
    if (!reset_n) begin
      range_t <= '0;
      coarse_t <= '0;
    end else begin
      for (int i = 0; i < 7; i++)
        range_t[i] <= code_d[10:8] > 3'(i);
      for (int i = 0; i < 4; i++)
        coarse_t[i] <= code_d[7:5] > 3'(i);
    end

  // Load toggle. The first update after reset toggles too, so that the reset code
  // reaches latches that came up in any state.
  logic load_q, loaded_q;

  always_ff @(posedge uclk or negedge reset_n)
    if (!reset_n) begin
      load_q <= 1'b0;
      loaded_q <= 1'b0;
    end else begin
      load_q <= load_q ^ (code_d != code_q || !loaded_q);
      loaded_q <= 1'b1;
    end

  assign fine_b = code_q[4:0];
  assign load = load_q;
  assign range = code_q[10:8];
  assign coarse = code_q[7:5];
  assign fine = code_q[4:0];
  assign tdc_arm = arm_q;
  assign line_run = line_run_q;
  assign line_hold = line_hold_q;
  assign out_en = out_en_q;
  assign lock = lock_q;
  assign err = err_q;
  assign standby_ack = ack_q;
  assign state = state_q;
  assign cause = cause_q;
  assign count = count_q;

endmodule
