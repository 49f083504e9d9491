`timescale 1ps / 1fs

// Behavioural line, detector, TDC and divider that close the loop around ctrl
module plant (
  input  logic        rst_n,
  input  logic        tdc_arm,
  input  logic [6:0]  range_t,
  input  logic [3:0]  coarse_t,
  input  logic [30:0] fine_t,
  output logic        ref_clk,
  output logic        uclk,
  output logic        early,
  output logic        late,
  output logic        win,
  output logic [21:0] tdc_q
);

  // Set by the testbench, in ps
  real period = 1876.0;
  real t0 = 135.0;
  real unit = 75.0;
  int  steps = 24;
  real window = 17.0;
  real scale = 1.0;
  real tdc_offset = 0.0;

  int  code_faults = 0;
  real phase = 0.0;

  function automatic int ones(input logic [30:0] bits);
    int total = 0;
    for (int i = 0; i < 31; i++)
      total += bits[i];
    return total;
  endfunction

  function automatic bit thermometer_ok(input logic [30:0] bits, input int width);
    for (int i = 1; i < width; i++)
      if (bits[i] && !bits[i - 1])
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic real stage_delay();
    return scale * (t0 + unit * (ones({24'd0, range_t}) + ones({27'd0, coarse_t}) / 4.0)
                   + ones(fine_t) * unit / (4.0 * steps));
  endfunction

  function automatic real line_delay();
    return 8.0 * stage_delay();
  endfunction

  // Reference

  initial begin
    ref_clk = 1'b0;
    forever #(period / 2.0) ref_clk = ~ref_clk;
  end

  // Divide by four, with the divider's own delay

  logic [1:0] divider;

  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      divider <= 2'd0;
    else
      divider <= divider + 2'd1;

  assign #100 uclk = divider[1];

  // Line: each reference edge leaves the line one line delay later

  real launched[8];
  real landed[8];
  int  next_slot = 0;
  real last_rise = 0.0;

  initial
    for (int i = 0; i < 8; i++)
      landed[i] = -1.0e12;

  always @(posedge ref_clk) begin
    last_rise = $realtime;
    launched[next_slot] = $realtime;
    landed[next_slot] = $realtime + line_delay();
    next_slot = (next_slot + 1) % 8;
    if (!thermometer_ok({24'd0, range_t}, 7) || !thermometer_ok({27'd0, coarse_t}, 4)
        || !thermometer_ok(fine_t, 31))
      code_faults++;
  end

  // Bang-bang detector on the line edge nearest each reference edge, with a
  // dead-zone flag; its outputs move on the falling reference edge only

  initial begin
    early = 1'b0;
    late = 1'b0;
    win = 1'b0;
    tdc_q = '0;
  end

  always @(negedge ref_clk) begin
    real nearest;
    nearest = 1.0e12;
    for (int i = 0; i < 8; i++)
      if ((landed[i] - last_rise) * (landed[i] - last_rise) < nearest * nearest)
        nearest = landed[i] - last_rise;
    phase = nearest;
    early <= nearest < 0.0;
    late <= nearest >= 0.0;
    win <= nearest < window && nearest > -window;
  end

  // TDC: launched on the first reference edge after arm, sampled on the next

  int  tdc_step = 0;
  real tdc_start = 0.0;

  always @(posedge ref_clk or negedge tdc_arm)
    if (!tdc_arm) begin
      tdc_step = 0;
      tdc_q <= '0;
    end else if (tdc_step == 0) begin
      tdc_start = $realtime;
      tdc_step = 1;
    end else if (tdc_step == 1) begin
      int taps;
      taps = $rtoi(($realtime - tdc_start + tdc_offset) / (4.0 * unit * scale));
      if (taps > 22)
        taps = 22;
      for (int i = 0; i < 22; i++)
        tdc_q[i] <= i < taps;
      tdc_step = 2;
    end

endmodule
