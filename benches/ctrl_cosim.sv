`timescale 1ps / 1ps

// walphase_ctrl for ngspice's d_cosim on Icarus, with the host port idle and pclk low
//
// Inputs, in order: uclk, rst_n, early, late, win, line_long, line_short, tdc_q[0:21].
// Outputs, in order: tdc_arm, range_t[0:6], coarse_t[0:3], fine_b[0:4], load, line_run,
// line_hold, out_en, strobe_sel[0:7], rx_en, pd_en, lock, err, range[0:2], coarse[0:2],
// fine[0:4], state[0:2].
//
// d_cosim gives the instance's first node list to the inputs and the second to the
// outputs, each in port order, and a vector's bits from its left index to its right,
// so an instance lists bit 0 first (q0 .. q21, r0 .. r6, f0 .. f4). The Icarus shim keeps
// each port in one 32-bit word, so no port may be wider, and it drives only the first
// top-level module, so this one is built alone (iverilog -s ctrl_cosim). The shim steps
// Icarus in whole ticks, hence the 1 ps timescale.
//
// Plusargs, read at time 0 (ngspice lowers the case of sim_args):
//   +preset +range=R +coarse=C +fine=F  the codes and CTRL.preset stand in the register
//                                       block before the reset release, so the controller
//                                       measures and checks them before it tracks
//   +locked +range=R +coarse=C +fine=F  the controller starts in maintain, locked, with
//                                       those codes, and recounts at its first update;
//                                       rst_n is not used
module ctrl_cosim (
  input  logic        uclk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        late,
  input  logic        win,
  input  logic        line_long,
  input  logic        line_short,
  input  logic [0:21] tdc_q,
  output logic        tdc_arm,
  output logic [0:6]  range_t,
  output logic [0:3]  coarse_t,
  output logic [0:4]  fine_b,
  output logic        load,
  output logic        line_run,
  output logic        line_hold,
  output logic        out_en,
  output logic [0:7]  strobe_sel,
  output logic        rx_en,
  output logic        pd_en,
  output logic        lock,
  output logic        err,
  output logic [0:2]  range,
  output logic [0:2]  coarse,
  output logic [0:4]  fine,
  output logic [0:2]  state
);

  logic [21:0] tdc_bits;
  logic [6:0]  range_lines;
  logic [3:0]  coarse_lines;
  logic [4:0]  fine_lines;
  logic [7:0]  select_lines;

  // Bit i to bit i, whatever the declared direction

  always @* begin
    for (int i = 0; i < 22; i++)
      tdc_bits[i] = tdc_q[i];
    for (int i = 0; i < 7; i++)
      range_t[i] = range_lines[i];
    for (int i = 0; i < 4; i++)
      coarse_t[i] = coarse_lines[i];
    for (int i = 0; i < 5; i++)
      fine_b[i] = fine_lines[i];
    for (int i = 0; i < 8; i++)
      strobe_sel[i] = select_lines[i];
    for (int i = 0; i < 3; i++) begin
      range[i] = dut.core.range[i];
      coarse[i] = dut.core.coarse[i];
      state[i] = dut.core.state[i];
    end
    for (int i = 0; i < 5; i++)
      fine[i] = dut.core.fine[i];
  end

  // Clock and reset. The shim writes 0 to every input before any process waits, so a
  // reset held from time 0 is never an edge, and uclk is stopped through reset. We give
  // the design its own reset edge at 1 ps and follow rst_n from 2 ps. A bridge with a
  // threshold band passes x between its thresholds, and 0, x, 1 is two rising edges in
  // Verilog, so both lines keep their last known level.
  logic core_uclk = 1'b0;
  logic core_rst_n = 1'b1;
  bit   preset = 1'b0;
  bit   locked = 1'b0;

  always @(uclk)
    if (uclk === 1'b0 || uclk === 1'b1)
      core_uclk = uclk;

  always @(rst_n)
    if ((rst_n === 1'b0 || rst_n === 1'b1) && $time >= 2 && !locked)
      core_rst_n = rst_n;

  walphase_ctrl dut (
    .rst_n      (core_rst_n),
    .uclk       (core_uclk),
    .early,
    .late,
    .win,
    .line_long,
    .line_short,
    .tdc_q      (tdc_bits),
    .tdc_arm,
    .range_t    (range_lines),
    .coarse_t   (coarse_lines),
    .fine_b     (fine_lines),
    .load,
    .line_run,
    .line_hold,
    .out_en,
    .lock,
    .err,
    .pclk       (1'b0),
    .addr       (4'd0),
    .wdata      (8'd0),
    .we         (1'b0),
    .rdata      (),
    .strobe_sel (select_lines),
    .rx_en,
    .pd_en
  );

  // Bench starts. pclk never rises, so the register block stays in its reset and keeps
  // what we write into it here.
  int code_range = 0;
  int code_coarse = 0;
  int code_fine = 0;

  initial begin
    preset = $test$plusargs("preset");
    locked = $test$plusargs("locked");
    if (preset || locked)
      if (!$value$plusargs("range=%d", code_range) || !$value$plusargs("coarse=%d", code_coarse)
          || !$value$plusargs("fine=%d", code_fine)) begin
        $display("ctrl_cosim: +preset and +locked need +range=, +coarse= and +fine=");
        $finish;
      end

    #1 core_rst_n = 1'b0;
    #1 core_rst_n = locked ? 1'b1 : rst_n;

    if (preset) begin
      dut.registers.control_q = 4'b1001;
      dut.registers.range_q = 3'(code_range);
      dut.registers.coarse_q = 3'(code_coarse);
      dut.registers.fine_q = 5'(code_fine);
    end

    if (locked) begin
      dut.uclk_reset.pipe = '1;
      dut.core.state_q = 3'd5;
      dut.core.code_q = {3'(code_range), 3'(code_coarse), 5'(code_fine)};
      dut.core.previous_q = {3'(code_range), 3'(code_coarse), 5'(code_fine)};
      for (int i = 0; i < 7; i++)
        dut.core.range_t[i] = code_range > i;
      for (int i = 0; i < 4; i++)
        dut.core.coarse_t[i] = code_coarse > i;
      dut.core.lock_q = 1'b1;
      dut.core.out_en_q = 1'b1;
      dut.core.inside_q = dut.core.LOCK_UPDATES;
      dut.core.blank_q = 2'd0;
      dut.core.timer_q = '1;
    end
  end

endmodule
