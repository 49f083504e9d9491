`timescale 1ps / 1fs

// The d_cosim wrapper around the behavioural plant at tt, 533 MHz, started as its
// plusargs say: a reset at 4 ns, +preset or +locked
module tb_cosim;

  logic        rst_n;
  logic        ref_clk, uclk, early, late, win, tdc_arm, load, lock, err, rx_en, pd_en;
  logic [21:0] tdc_q;
  logic [6:0]  range_t;
  logic [3:0]  coarse_t;
  logic [4:0]  fine_b;

  logic [0:21] tdc_lines;
  logic [0:6]  range_lines;
  logic [0:3]  coarse_lines;
  logic [0:4]  fine_lines;
  logic [0:7]  select_lines;
  logic [0:2]  range, coarse, state;
  logic [0:4]  fine;

  ctrl_cosim wrapper (
    .uclk, .rst_n, .early, .late, .win, .tdc_q(tdc_lines), .tdc_arm, .range_t(range_lines),
    .coarse_t(coarse_lines), .fine_b(fine_lines), .load, .strobe_sel(select_lines), .rx_en, .pd_en,
    .lock, .err, .range, .coarse, .fine, .state
  );

  plant line (
    .rst_n, .rx_en, .tdc_arm, .range_t, .coarse_t, .fine_b, .ref_clk, .uclk, .early, .late,
    .win, .tdc_q
  );

  // Bit i to bit i, as the ngspice instance lists them
  always @* begin
    for (int i = 0; i < 22; i++)
      tdc_lines[i] = tdc_q[i];
    for (int i = 0; i < 7; i++)
      range_t[i] = range_lines[i];
    for (int i = 0; i < 4; i++)
      coarse_t[i] = coarse_lines[i];
    for (int i = 0; i < 5; i++)
      fine_b[i] = fine_lines[i];
  end

  function automatic int value(input logic [0:4] bits, input int width);
    int total = 0;
    for (int i = 0; i < width; i++)
      total += bits[i] << i;
    return total;
  endfunction

  function automatic string code_text();
    return $sformatf("(%0d,%0d,%0d)", value({range, 2'b00}, 3), value({coarse, 2'b00}, 3),
                     value(fine, 5));
  endfunction

  int  ref_cycles = 0;
  bit  checked = 1'b0;
  bit  tracked = 1'b0;
  bit  armed = 1'b0;
  int  unlocked = 0;
  real worst = 0.0;

  always @(posedge ref_clk)
    ref_cycles++;

  always @(posedge uclk) begin
    if (value({state, 2'b00}, 3) == 2)
      checked = 1'b1;
    if (value({state, 2'b00}, 3) == 4)
      tracked = 1'b1;
  end

  always @(posedge tdc_arm)
    armed = 1'b1;

  // Strings through a function, since Icarus pads a ?: of two literals
  function automatic string choose(input bit condition, input string yes, input string no);
    if (condition)
      return yes;
    return no;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  initial begin
    bit ok;
    int cycles;
    line.period = 1.0e6 / 533.0;
    rst_n = 1'b0;
    if ($test$plusargs("locked"))
      rst_n = 1'b1;
    #4000 rst_n = 1'b1;

    while (lock !== 1'b1 && ref_cycles < 400)
      @(posedge ref_clk);
    cycles = ref_cycles;
    repeat (16) begin
      @(posedge uclk);
      #1;
      if (lock !== 1'b1)
        unlocked++;
      if (magnitude(line.line_delay() - line.period) > worst)
        worst = magnitude(line.line_delay() - line.period);
    end

    if ($test$plusargs("locked")) begin
      ok = cycles <= 2 && armed && unlocked == 0 && worst < line.window && !tracked;
      $display("%s cosim locked: lock from cycle %0d, recount %s, %0d of 16 updates unlocked, worst error %.1f ps, at %s",
               choose(ok, "PASS", "FAIL"), cycles, choose(armed, "made", "missing"), unlocked, worst,
               code_text());
    end else if ($test$plusargs("preset")) begin
      ok = cycles <= 100 && checked && !tracked && unlocked == 0 && worst < line.window;
      $display("%s cosim preset: lock in %0d reference cycles, %s, %s, worst error %.1f ps, at %s",
               choose(ok, "PASS", "FAIL"), cycles, choose(checked, "checked", "not checked"),
               choose(tracked, "tracked", "no track"), worst, code_text());
    end else begin
      ok = cycles <= 200 && tracked && unlocked == 0 && worst < line.window;
      $display("%s cosim reset: lock in %0d reference cycles, worst error %.1f ps, at %s",
               choose(ok, "PASS", "FAIL"), cycles, worst, code_text());
    end
    $finish;
  end

endmodule
