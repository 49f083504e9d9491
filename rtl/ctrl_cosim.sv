`timescale 1ps / 1ps

// ctrl for ngspice's d_cosim on Icarus, with enable tied high
//
// d_cosim gives the instance's first node list to the inputs and the second to
// the outputs, each in port order, and a vector's bits from its left index to
// its right. Every vector here is declared [0:n-1], so an instance lists bit 0
// first (q0 .. q21, r0 .. r6, f0 .. f30). The Icarus shim keeps each port in one
// 32-bit word, so no port may be wider, and it drives only the first top-level
// module, so this one is built alone (iverilog -s ctrl_cosim). The shim steps
// Icarus in whole ticks, hence the 1 ps timescale.
module ctrl_cosim (
  input  logic        uclk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        late,
  input  logic        win,
  input  logic [0:21] tdc_q,
  input  logic        preset_en,
  input  logic [0:2]  preset_range,
  input  logic [0:2]  preset_coarse,
  input  logic [0:4]  preset_fine,
  input  logic [0:4]  k,
  output logic        tdc_arm,
  output logic [0:6]  range_t,
  output logic [0:3]  coarse_t,
  output logic [0:30] fine_t,
  output logic [0:2]  range,
  output logic [0:2]  coarse,
  output logic [0:4]  fine,
  output logic        lock,
  output logic        err,
  output logic [0:2]  state,
  output logic [0:7]  strobe_sel,
  output logic        rx_en,
  output logic        pd_en
);

  logic [21:0] tdc_bits;
  logic [2:0]  preset_range_bits, preset_coarse_bits, range_bits, coarse_bits, state_bits;
  logic [4:0]  preset_fine_bits, k_bits, fine_bits;
  logic [6:0]  range_lines;
  logic [3:0]  coarse_lines;
  logic [30:0] fine_lines;

  // Bit i to bit i, whatever the declared direction

  always_comb begin
    for (int i = 0; i < 22; i++)
      tdc_bits[i] = tdc_q[i];
    for (int i = 0; i < 3; i++) begin
      preset_range_bits[i] = preset_range[i];
      preset_coarse_bits[i] = preset_coarse[i];
      range[i] = range_bits[i];
      coarse[i] = coarse_bits[i];
      state[i] = state_bits[i];
    end
    for (int i = 0; i < 5; i++) begin
      preset_fine_bits[i] = preset_fine[i];
      k_bits[i] = k[i];
      fine[i] = fine_bits[i];
    end
    for (int i = 0; i < 7; i++)
      range_t[i] = range_lines[i];
    for (int i = 0; i < 4; i++)
      coarse_t[i] = coarse_lines[i];
    for (int i = 0; i < 31; i++)
      fine_t[i] = fine_lines[i];
  end

  // Clock and reset for ctrl. The shim writes 0 to every input before any
  // process waits, so a reset held from time 0 is never an edge, and uclk is
  // stopped through reset. We copy rst_n across at 1 ps to give ctrl that edge.
  // A bridge with a threshold band passes x between its thresholds, and 0, x, 1
  // is two rising edges in Verilog, so both lines keep their last known level.
  logic core_uclk = 1'b0;
  logic core_rst_n = 1'b1;

  initial
    #1 core_rst_n = rst_n;

  always @(uclk)
    if (uclk === 1'b0 || uclk === 1'b1)
      core_uclk = uclk;

  always @(rst_n)
    if (rst_n === 1'b0 || rst_n === 1'b1)
      core_rst_n = rst_n;

  // Strobe on p2 until the register block exists
  assign strobe_sel = 8'b0100_0000;
  assign rx_en = 1'b1;
  assign pd_en = 1'b1;

  ctrl core (
    .uclk          (core_uclk),
    .rst_n         (core_rst_n),
    .enable        (1'b1),
    .early         (early),
    .late          (late),
    .win           (win),
    .tdc_q         (tdc_bits),
    .preset_en     (preset_en),
    .preset_range  (preset_range_bits),
    .preset_coarse (preset_coarse_bits),
    .preset_fine   (preset_fine_bits),
    .k             (k_bits),
    .tdc_arm       (tdc_arm),
    .range_t       (range_lines),
    .coarse_t      (coarse_lines),
    .fine_t        (fine_lines),
    .range         (range_bits),
    .coarse        (coarse_bits),
    .fine          (fine_bits),
    .lock          (lock),
    .err           (err),
    .state         (state_bits)
  );

endmodule
