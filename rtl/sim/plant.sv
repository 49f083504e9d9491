`timescale 1ps / 1fs

// Behavioural line, detector, TDC and divider that close the loop around the controller
module plant (
  input  logic        rst_n,
  input  logic        rx_en,
  input  logic        tdc_arm,
  input  logic [6:0]  range_t,
  input  logic [3:0]  coarse_t,
  input  logic [4:0]  fine_b,
  output logic        ref_clk,
  output logic        uclk,
  output logic        early,
  output logic        late,
  output logic        win,
  output logic [21:0] tdc_q
);

  // Set by the testbench, in ps. The stage figures are those of the stage bench and the
  // TDC's those of its own bench, so the TDC never shares the line's unit.
  real period = 1876.0;
  real t0 = 138.1;
  real unit = 74.3;
  real coarse_step = 19.90;
  real fine_step = 0.849;
  real window = 17.0;
  real tdc_tap = 285.0;
  real tdc_offset = 84.4;
  real scale = 1.0;
  bit  running = 1'b1;
  bit  dead_fine = 1'b0;
  int  gap_range = -1;
  real gap = 0.0;

  int  code_faults = 0;
  real phase = 0.0;

  function automatic int ones(input logic [6:0] bits);
    int total = 0;
    for (int i = 0; i < 7; i++)
      total += bits[i];
    return total;
  endfunction

  function automatic bit thermometer_ok(input logic [6:0] bits, input int width);
    for (int i = 1; i < width; i++)
      if (bits[i] && !bits[i - 1])
        return 1'b0;
    return 1'b1;
  endfunction

  // A gap between ranges: every range above gap_range is longer by gap
  function automatic real stage_delay();
    real delay;
    delay = t0 + unit * ones(range_t) + coarse_step * ones({3'd0, coarse_t});
    if (!dead_fine)
      delay += fine_step * fine_b;
    if (gap_range >= 0 && ones(range_t) > gap_range)
      delay += gap;
    return scale * delay;
  endfunction

  function automatic real line_delay();
    return 8.0 * stage_delay();
  endfunction

  // Reference, gated by the receiver enable while low, as the receiver does

  logic source = 1'b0;

  initial
    forever begin
      #(period / 2.0);
      if (running)
        source = ~source;
    end

  logic enabled = 1'b1;

  always @(negedge source or negedge rx_en or posedge rx_en)
    if (!source || !rx_en)
      enabled <= rx_en;

  assign ref_clk = source && enabled;

  // Divide by four, with the divider's own delay

  logic [1:0] divider = 2'd0;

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
    if (!thermometer_ok(range_t, 7) || !thermometer_ok({3'd0, coarse_t}, 4))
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

  // TDC: launched on the first reference edge after arm, sampled on the next. The count
  // follows the TDC bench's transfer, floor((T - offset) / tap), clipped to 0..22.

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
      real taps;
      int count;
      taps = ($realtime - tdc_start - scale * tdc_offset) / (scale * tdc_tap);
      count = (taps < 0.0) ? 0 : $rtoi(taps);
      if (count > 22)
        count = 22;
      for (int i = 0; i < 22; i++)
        tdc_q[i] <= i < count;
      tdc_step = 2;
    end

endmodule
