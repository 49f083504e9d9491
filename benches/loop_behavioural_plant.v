`timescale 1ps / 1fs

// Behavioural line, detector, TDC and divide-by-4 for the ngspice loop, built
// with Verilator for d_cosim. The ports are one vector per direction and the
// inputs are split in two, because the ngspice shim holds at most 32 bits a
// port and takes Verilator's own port order.
module loop_behavioural_plant #(
  parameter real T0 = 135.0,
  parameter real UNIT = 75.0,
  parameter int STEPS = 24,
  parameter real WINDOW = 17.0
) (
  // ref, rst_n, tdc_arm, range_t[0:6], coarse_t[0:3]
  input  logic [0:13] controls,
  // fine_t[0:30]
  input  logic [0:30] fine_lines,
  // uclk, early, late, win, tdc_q[0:21]
  output logic [0:25] status
);

  logic        ref_clk, rst_n, tdc_arm;
  logic [6:0]  range_t;
  logic [3:0]  coarse_t;
  logic [30:0] fine_t;
  logic [1:0]  divider;
  logic        uclk;
  logic        early, late, win;
  logic [21:0] tdc_q;

  always_comb begin
    ref_clk = controls[0];
    rst_n = controls[1];
    tdc_arm = controls[2];
    for (int i = 0; i < 7; i++)
      range_t[i] = controls[3 + i];
    for (int i = 0; i < 4; i++)
      coarse_t[i] = controls[10 + i];
    for (int i = 0; i < 31; i++)
      fine_t[i] = fine_lines[i];
    status[0] = uclk;
    status[1] = early;
    status[2] = late;
    status[3] = win;
    for (int i = 0; i < 22; i++)
      status[4 + i] = tdc_q[i];
  end

  function automatic int ones(input logic [30:0] bits);
    int total = 0;
    for (int i = 0; i < 31; i++)
      total += int'(bits[i]);
    return total;
  endfunction

  function automatic real line_delay();
    return 8.0 * (T0 + UNIT * (real'(ones({24'd0, range_t})) + real'(ones({27'd0, coarse_t})) / 4.0)
                  + real'(ones(fine_t)) * UNIT / (4.0 * real'(STEPS)));
  endfunction

  // Divide by four, with the divider's own delay. Verilator builds the timing
  // support that $realtime needs only when the design holds a delay.

  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      divider <= 2'd0;
    else
      divider <= divider + 2'd1;

  assign #100 uclk = divider[1];

  // Line edges and the bang-bang detector on the edge nearest each reference edge

  real landed[8];
  int  next_slot;
  real last_rise;

  initial begin
    for (int i = 0; i < 8; i++)
      landed[i] = -1.0e12;
    next_slot = 0;
    last_rise = 0.0;
    early = 1'b0;
    late = 1'b0;
    win = 1'b0;
    tdc_q = '0;
  end

  always @(posedge ref_clk) begin
    last_rise = $realtime;
    landed[next_slot] = $realtime + line_delay();
    next_slot = (next_slot + 1) % 8;
  end

  always @(negedge ref_clk) begin
    real nearest;
    nearest = 1.0e12;
    for (int i = 0; i < 8; i++)
      if ((landed[i] - last_rise) * (landed[i] - last_rise) < nearest * nearest)
        nearest = landed[i] - last_rise;
    early <= nearest < 0.0;
    late <= nearest >= 0.0;
    win <= nearest < WINDOW && nearest > -WINDOW;
  end

  // TDC: launched on the first reference edge after arm, sampled on the next

  int  tdc_step;
  real tdc_start;

  initial begin
    tdc_step = 0;
    tdc_start = 0.0;
  end

  always @(posedge ref_clk or negedge tdc_arm)
    if (!tdc_arm) begin
      tdc_step <= 0;
      tdc_q <= '0;
    end else if (tdc_step == 0) begin
      tdc_start <= $realtime;
      tdc_step <= 1;
    end else if (tdc_step == 1) begin
      int taps;
      taps = $rtoi(($realtime - tdc_start) / (4.0 * UNIT));
      if (taps > 22)
        taps = 22;
      for (int i = 0; i < 22; i++)
        tdc_q[i] <= i < taps;
      tdc_step <= 2;
    end

endmodule
