`timescale 1ns / 1ps

// Start-up sequencer and lock detector of the walphase delay line, on the update
// clock. After reset we measure the reference period with the TDC, take the range
// from that count (or keep preset codes that agree with it), climb in half coarse
// steps to the first early-to-late turn, and then follow the detector one fine step
// per update. A background recount every RECHECK_UPDATES updates catches a line
// that has slipped to two periods.
module ctrl #(
  // t0/u and the TDC window at tt; the stage and TDC benches give 14.6 to 15.1
  // eighths over the corners, and the decode holds within one eighth at 14
  parameter int T0_EIGHTHS = 14,
  parameter int OFFSET_EIGHTHS = 0,
  parameter int FLOOR_EIGHTHS = 4,
  parameter int CHECK_SIXTEENTHS = 6,
  parameter int RECHECK_SIXTEENTHS = 16,
  parameter int RECHECK_UPDATES = 64,
  parameter int LOCK_UPDATES = 4
) (
  input  logic        uclk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        early,
  input  logic        late,
  input  logic        win,
  input  logic [21:0] tdc_q,
  input  logic        preset_en,
  input  logic [2:0]  preset_range,
  input  logic [2:0]  preset_coarse,
  input  logic [4:0]  preset_fine,
  input  logic [4:0]  k,
  output logic        tdc_arm,
  output logic [6:0]  range_t,
  output logic [3:0]  coarse_t,
  output logic [30:0] fine_t,
  output logic [2:0]  range,
  output logic [2:0]  coarse,
  output logic [4:0]  fine,
  output logic        lock,
  output logic        err,
  output logic [2:0]  state
);

  localparam logic [2:0] RESET    = 3'd0;
  localparam logic [2:0] MEASURE  = 3'd1;
  localparam logic [2:0] CHECK    = 3'd2;
  localparam logic [2:0] RANGE    = 3'd3;
  localparam logic [2:0] TRACK    = 3'd4;
  localparam logic [2:0] MAINTAIN = 3'd5;
  localparam logic [2:0] ERROR    = 3'd6;

  localparam int TIMER_BITS = $clog2(RECHECK_UPDATES);
  localparam int RUN_BITS = $clog2(LOCK_UPDATES + 1);

  // Count and code arithmetic

  function automatic logic [4:0] popcount(input logic [21:0] bits);
    logic [4:0] total;
    total = 5'd0;
    for (int i = 0; i < 22; i++)
      total = total + {4'd0, bits[i]};
    return total;
  endfunction

  // Line position that the count asks for, in eighths of a range unit
  function automatic logic signed [9:0] eighths(input logic [4:0] count);
    return 10'sd4 * $signed({5'd0, count}) + 10'sd2
         + 10'(OFFSET_EIGHTHS) - 10'(T0_EIGHTHS);
  endfunction

  function automatic logic signed [9:0] range_raw(input logic [4:0] count);
    return (eighths(count) - 10'(FLOOR_EIGHTHS)) >>> 3;
  endfunction

  function automatic logic [2:0] range_of(input logic [4:0] count);
    logic signed [9:0] raw;
    raw = range_raw(count);
    if (raw < 0)
      return 3'd0;
    else if (raw > 7)
      return 3'd7;
    else
      return 3'(raw);
  endfunction

  function automatic logic too_slow(input logic [4:0] count);
    return count >= 5'd22 || range_raw(count) > 7;
  endfunction

  function automatic logic [2:0] clamp_coarse(input logic [2:0] c);
    return (c > 3'd4) ? 3'd4 : c;
  endfunction

  // Reset synchroniser

  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge uclk or negedge rst_n)
    if (!rst_n)
      reset_pipe <= 2'b00;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // Registers

  logic [2:0]            state_q, state_d;
  logic [2:0]            range_q, range_d;
  logic [2:0]            coarse_q, coarse_d;
  logic [4:0]            fine_q, fine_d;
  logic [4:0]            count_q, count_d;
  logic                  arm_q, arm_d;
  logic                  wait_q, wait_d;
  logic                  preset_q, preset_d;
  logic                  first_q, first_d;
  logic                  seen_early_q, seen_early_d;
  logic                  swap_q, swap_d;
  logic                  recheck_q, recheck_d;
  logic [TIMER_BITS-1:0] timer_q, timer_d;
  logic [RUN_BITS-1:0]   inside_q, inside_d;
  logic [RUN_BITS-1:0]   outside_q, outside_d;
  logic                  lock_q, lock_d;
  logic                  err_q, err_d;

  // Code against count, in half fine steps. With F = K*(4r + c) + f and the
  // count's position Q8*K/2, the gap 2F - Q8*K needs a single multiplier.

  logic signed [10:0] gap_eighths;
  logic signed [16:0] gap, gap_size;
  logic               check_ok, recheck_ok;

  assign gap_eighths = 11'sd8 * $signed({8'd0, range_q}) + 11'sd2 * $signed({8'd0, coarse_q})
                     - 11'(eighths(count_q));
  assign gap = 17'(gap_eighths) * $signed({12'd0, k}) + $signed({11'd0, fine_q, 1'b0});
  assign gap_size = (gap < 0) ? -gap : gap;
  assign check_ok = 17'sd2 * gap_size <= 17'(CHECK_SIXTEENTHS) * $signed({12'd0, k});
  assign recheck_ok = 17'sd2 * gap_size <= 17'(RECHECK_SIXTEENTHS) * $signed({12'd0, k});

  // Half coarse climb of track

  logic [4:0] half;
  logic [5:0] fine_sum;
  logic [2:0] climb_range, climb_coarse;
  logic [4:0] climb_fine;
  logic       climb_over;

  assign half = (k[4:1] == 4'd0) ? 5'd1 : {1'b0, k[4:1]};
  assign fine_sum = {1'b0, fine_q} + {1'b0, half};

  always_comb begin
    climb_range = range_q;
    climb_coarse = coarse_q;
    climb_fine = 5'(fine_sum);
    climb_over = 1'b0;
    if (coarse_q >= 3'd4) begin
      if (fine_sum > 6'd31) begin
        climb_over = range_q == 3'd7;
        climb_range = range_q + 3'd1;
        climb_coarse = 3'd0;
        climb_fine = 5'd0;
      end
    end else if (fine_sum >= {1'b0, k}) begin
      climb_coarse = coarse_q + 3'd1;
      climb_fine = 5'(fine_sum - {1'b0, k});
    end
  end

  // Fine walk of maintain, with the coarse exchange at a fine end

  logic       up, down, exchange_allowed;
  logic [2:0] walk_coarse;
  logic [4:0] walk_fine;
  logic       walk_end, walk_exchange;

  assign up = early && !late;
  assign down = late && !early;
  assign exchange_allowed = lock_q || swap_q || state_q == TRACK;

  always_comb begin
    walk_coarse = coarse_q;
    walk_fine = fine_q;
    walk_end = 1'b0;
    walk_exchange = 1'b0;
    if (up) begin
      if (fine_q != 5'd31)
        walk_fine = fine_q + 5'd1;
      else if (exchange_allowed && coarse_q < 3'd4) begin
        walk_coarse = coarse_q + 3'd1;
        walk_fine = 5'(6'd32 - {1'b0, k});
        walk_exchange = 1'b1;
      end else
        walk_end = 1'b1;
    end else if (down) begin
      if (fine_q != 5'd0)
        walk_fine = fine_q - 5'd1;
      else if (exchange_allowed && coarse_q != 3'd0) begin
        walk_coarse = coarse_q - 3'd1;
        walk_fine = k - 5'd1;
        walk_exchange = 1'b1;
      end else
        walk_end = 1'b1;
    end
  end

  // Sequencer

  logic go_measure, enter_maintain;

  always_comb begin
    state_d = state_q;
    range_d = range_q;
    coarse_d = coarse_q;
    fine_d = fine_q;
    count_d = count_q;
    arm_d = arm_q;
    wait_d = wait_q;
    preset_d = preset_q;
    first_d = first_q;
    seen_early_d = seen_early_q;
    swap_d = swap_q;
    recheck_d = 1'b0;
    timer_d = timer_q;
    inside_d = inside_q;
    outside_d = outside_q;
    lock_d = lock_q;
    err_d = err_q;
    go_measure = 1'b0;
    enter_maintain = 1'b0;

    case (state_q)
      RESET: begin
        range_d = preset_en ? preset_range : 3'd0;
        coarse_d = preset_en ? clamp_coarse(preset_coarse) : 3'd0;
        fine_d = preset_en ? preset_fine : 5'd0;
        preset_d = preset_en;
        lock_d = 1'b0;
        arm_d = 1'b0;
        go_measure = enable;
      end

      MEASURE: begin
        if (wait_q) begin
          count_d = popcount(tdc_q);
          arm_d = 1'b0;
          preset_d = 1'b0;
          state_d = preset_q ? CHECK : RANGE;
        end else
          wait_d = 1'b1;
      end

      CHECK: begin
        if (check_ok) begin
          enter_maintain = 1'b1;
          swap_d = 1'b0;
        end else
          state_d = RANGE;
      end

      RANGE: begin
        if (too_slow(count_q)) begin
          err_d = 1'b1;
          state_d = ERROR;
        end else begin
          range_d = range_of(count_q);
          coarse_d = 3'd0;
          fine_d = 5'd0;
          first_d = 1'b1;
          seen_early_d = 1'b0;
          state_d = TRACK;
        end
      end

      TRACK: begin
        first_d = 1'b0;
        if (down && seen_early_q) begin
          // The turn lies at most half a coarse step below this code, and a carry
          // may have just left fine near zero, so we let the walk down cross one
          // coarse boundary before lock without a fresh count.
          enter_maintain = 1'b1;
          coarse_d = walk_coarse;
          fine_d = walk_fine;
          swap_d = !walk_exchange;
        end else if (down && first_q && range_q == 3'd0 && coarse_q == 3'd0
                     && fine_q == 5'd0) begin
          err_d = 1'b1;
          state_d = ERROR;
        end else if (up || down) begin
          // A late before any early is the half-period crossing and is climbed over
          if (up)
            seen_early_d = 1'b1;
          if (climb_over) begin
            err_d = 1'b1;
            state_d = ERROR;
          end else begin
            range_d = climb_range;
            coarse_d = climb_coarse;
            fine_d = climb_fine;
          end
        end
      end

      MAINTAIN: begin
        if (recheck_q && !recheck_ok) begin
          lock_d = 1'b0;
          state_d = RANGE;
        end else if (walk_end) begin
          go_measure = 1'b1;
        end else begin
          coarse_d = walk_coarse;
          fine_d = walk_fine;
          if (walk_exchange)
            swap_d = 1'b0;

          // Lock and loss of lock
          if (win) begin
            outside_d = '0;
            if (inside_q < RUN_BITS'(LOCK_UPDATES))
              inside_d = inside_q + 1'b1;
            if (inside_q >= RUN_BITS'(LOCK_UPDATES - 1)) begin
              lock_d = 1'b1;
              swap_d = 1'b0;
            end
          end else begin
            inside_d = '0;
            if (outside_q < RUN_BITS'(LOCK_UPDATES))
              outside_d = outside_q + 1'b1;
            if (outside_q >= RUN_BITS'(LOCK_UPDATES - 1))
              lock_d = 1'b0;
          end

          // Background recount
          if (arm_q) begin
            if (wait_q) begin
              count_d = popcount(tdc_q);
              arm_d = 1'b0;
              recheck_d = 1'b1;
            end else
              wait_d = 1'b1;
          end else if (timer_q == TIMER_BITS'(RECHECK_UPDATES - 1)) begin
            timer_d = '0;
            arm_d = 1'b1;
            wait_d = 1'b0;
          end else
            timer_d = timer_q + 1'b1;
        end
      end

      default: begin
        lock_d = 1'b0;
        arm_d = 1'b0;
      end
    endcase

    if (go_measure) begin
      lock_d = 1'b0;
      arm_d = 1'b1;
      wait_d = 1'b0;
      state_d = MEASURE;
    end

    if (enter_maintain) begin
      timer_d = '0;
      inside_d = '0;
      outside_d = '0;
      state_d = MAINTAIN;
    end

    if (!enable && state_q != ERROR) begin
      lock_d = 1'b0;
      arm_d = 1'b0;
      state_d = RESET;
    end
  end

  always_ff @(posedge uclk or negedge reset_n)
    if (!reset_n) begin
      state_q <= RESET;
      range_q <= '0;
      coarse_q <= '0;
      fine_q <= '0;
      count_q <= '0;
      arm_q <= 1'b0;
      wait_q <= 1'b0;
      preset_q <= 1'b0;
      first_q <= 1'b0;
      seen_early_q <= 1'b0;
      swap_q <= 1'b0;
      recheck_q <= 1'b0;
      timer_q <= '0;
      inside_q <= '0;
      outside_q <= '0;
      lock_q <= 1'b0;
      err_q <= 1'b0;
    end else begin
      state_q <= state_d;
      range_q <= range_d;
      coarse_q <= coarse_d;
      fine_q <= fine_d;
      count_q <= count_d;
      arm_q <= arm_d;
      wait_q <= wait_d;
      preset_q <= preset_d;
      first_q <= first_d;
      seen_early_q <= seen_early_d;
      swap_q <= swap_d;
      recheck_q <= recheck_d;
      timer_q <= timer_d;
      inside_q <= inside_d;
      outside_q <= outside_d;
      lock_q <= lock_d;
      err_q <= err_d;
    end

  // Thermometer lines come straight from flops so that they never glitch

  always_ff @(posedge uclk or negedge reset_n)
    if (!reset_n) begin
      range_t <= '0;
      coarse_t <= '0;
      fine_t <= '0;
    end else begin
      for (int i = 0; i < 7; i++)
        range_t[i] <= range_d > 3'(i);
      for (int i = 0; i < 4; i++)
        coarse_t[i] <= coarse_d > 3'(i);
      for (int i = 0; i < 31; i++)
        fine_t[i] <= fine_d > 5'(i);
    end

  assign tdc_arm = arm_q;
  assign range = range_q;
  assign coarse = coarse_q;
  assign fine = fine_q;
  assign lock = lock_q;
  assign err = err_q;
  assign state = state_q;

endmodule
