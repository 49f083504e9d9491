`timescale 1ps / 1ps

// ctrl_cosim with each vector turned to bit 0 on the right, as the logic bench's plant takes them
module cosim_wrapper_top (
  input  logic        uclk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        late,
  input  logic        win,
  input  logic        line_long,
  input  logic        line_short,
  input  logic [21:0] tdc_q,
  output logic        tdc_arm,
  output logic [6:0]  range_t,
  output logic [3:0]  coarse_t,
  output logic [4:0]  fine_b,
  output logic        load,
  output logic        line_run,
  output logic        line_hold,
  output logic        out_en,
  output logic [7:0]  strobe_sel,
  output logic        rx_en,
  output logic        pd_en,
  output logic        lock,
  output logic        err,
  output logic [2:0]  state
);

  logic [0:21] tdc_lines;
  logic [0:6]  range_lines;
  logic [0:3]  coarse_lines;
  logic [0:4]  fine_lines;
  logic [0:7]  select_lines;
  logic [0:2]  range_in_use, coarse_in_use, state_lines;
  logic [0:4]  fine_in_use;

  always @* begin
    for (int i = 0; i < 22; i++)
      tdc_lines[i] = tdc_q[i];
    for (int i = 0; i < 7; i++)
      range_t[i] = range_lines[i];
    for (int i = 0; i < 4; i++)
      coarse_t[i] = coarse_lines[i];
    for (int i = 0; i < 5; i++)
      fine_b[i] = fine_lines[i];
    for (int i = 0; i < 8; i++)
      strobe_sel[i] = select_lines[i];
    for (int i = 0; i < 3; i++)
      state[i] = state_lines[i];
  end

  ctrl_cosim wrapper (
    .uclk, .rst_n, .early, .late, .win, .line_long, .line_short, .tdc_q(tdc_lines), .tdc_arm, .range_t(range_lines),
    .coarse_t(coarse_lines), .fine_b(fine_lines), .load, .line_run, .line_hold, .out_en,
    .strobe_sel(select_lines), .rx_en, .pd_en,
    .lock, .err, .range(range_in_use), .coarse(coarse_in_use), .fine(fine_in_use), .state(state_lines)
  );

endmodule
