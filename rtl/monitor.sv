`timescale 1ns / 1ps

// Reference frequency monitor. A Gray counter runs on uclk, and the pclk side counts its
// steps over the last 512 pclk cycles, every 64 cycles, and flags a count outside the
// thresholds, or a counter that stands still for 16 pclk cycles (a stopped reference). The
// monitor is held cleared while the loop is disabled, in standby or in reset, and after a
// release it lets the receiver and divider start and then fills a whole window.
module monitor #(
  parameter int WINDOW_CYCLES = 512,
  parameter int SLICES = 8,
  parameter int SETTLE_CYCLES = 8,
  parameter int STOPPED_CYCLES = 16
) (
  input  logic       uclk,
  input  logic       uclk_reset_n,
  input  logic       pclk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       hold,
  input  logic [9:0] low,
  input  logic [9:0] high,
  output logic       err,
  output logic [1:0] cause,
  output logic [9:0] count
);

  // Two bits beyond the count, so that the steps of a window wrap only above 3.2 GHz
  localparam int BITS = 12;

  // Gray counter on uclk

  logic [BITS-1:0] binary_q, binary_d, gray_q;

  assign binary_d = binary_q + 1'b1;

  always_ff @(posedge uclk or negedge uclk_reset_n)
    if (!uclk_reset_n) begin
      binary_q <= '0;
      gray_q <= '0;
    end else begin
      binary_q <= binary_d;
      gray_q <= binary_d ^ (binary_d >> 1);
    end

  // Into pclk. Only one bit of a Gray code moves per uclk edge, so every sample is a
  // count that the counter did hold.

  logic [BITS-1:0] meta, gray_sync, gray_last, now;

  always_ff @(posedge pclk or negedge reset_n)
    if (!reset_n) begin
      meta <= '0;
      gray_sync <= '0;
      gray_last <= '0;
    end else begin
      meta <= gray_q;
      gray_sync <= meta;
      gray_last <= gray_sync;
    end

  always @* begin
    now[BITS-1] = gray_sync[BITS-1];
    for (int i = BITS - 2; i >= 0; i--)
      now[i] = now[i+1] ^ gray_sync[i];
  end

  // Windows. A window closes at the end of every slice, from the sample taken a whole window
  // before, so that a reference which leaves the band is flagged at most a window and a slice
  // after it left, and not after two windows as with windows end to end.

  localparam int SLICE_CYCLES = WINDOW_CYCLES / SLICES;
  localparam int CYCLE_BITS = $clog2(SLICE_CYCLES);
  localparam int SLOT_BITS = $clog2(SLICES);
  localparam int IDLE_BITS = $clog2(STOPPED_CYCLES);

  logic                        counting_q, full_q;
  logic [CYCLE_BITS-1:0]       cycle_q;
  logic [SLOT_BITS-1:0]        slot_q;
  logic [IDLE_BITS-1:0]        idle_q;
  logic [SLICES-1:0][BITS-1:0] base_q;
  logic [BITS-1:0]             steps;
  logic                        low_q, high_q;

  assign steps = now - base_q[slot_q];

  always_ff @(posedge pclk or negedge reset_n)
    if (!reset_n) begin
      counting_q <= 1'b0;
      full_q <= 1'b0;
      cycle_q <= '0;
      slot_q <= '0;
      idle_q <= '0;
      base_q <= '0;
      count <= '0;
      low_q <= 1'b0;
      high_q <= 1'b0;
    end else begin
      if (!enable) begin
        low_q <= 1'b0;
        high_q <= 1'b0;
      end

      if (!enable || hold) begin
        counting_q <= 1'b0;
        full_q <= 1'b0;
        cycle_q <= '0;
        slot_q <= '0;
        idle_q <= '0;
      end else if (!counting_q) begin
        // Settle after a release
        cycle_q <= cycle_q + 1'b1;
        if (cycle_q == CYCLE_BITS'(SETTLE_CYCLES - 1)) begin
          counting_q <= 1'b1;
          cycle_q <= '0;
          base_q[0] <= now;
          slot_q <= SLOT_BITS'(1);
        end
      end else begin
        cycle_q <= cycle_q + 1'b1;
        if (cycle_q == CYCLE_BITS'(SLICE_CYCLES - 1)) begin
          base_q[slot_q] <= now;
          slot_q <= slot_q + 1'b1;
          if (slot_q == SLOT_BITS'(SLICES - 1))
            full_q <= 1'b1;

          if (full_q) begin
            count <= (steps > BITS'(1023)) ? 10'd1023 : steps[9:0];
            if (steps < BITS'(low))
              low_q <= 1'b1;
            if (steps > BITS'(high))
              high_q <= 1'b1;
          end
        end

        // Stopped reference
        if (gray_sync != gray_last)
          idle_q <= '0;
        else if (idle_q == IDLE_BITS'(STOPPED_CYCLES - 1))
          low_q <= 1'b1;
        else
          idle_q <= idle_q + 1'b1;
      end
    end

  assign err = low_q || high_q;
  assign cause = {high_q, low_q};

endmodule
