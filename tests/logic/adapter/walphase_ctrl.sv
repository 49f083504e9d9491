`timescale 1ns / 1ps

// Test adapter that gives the sequencer in rtl/ctrl.sv the agreed walphase_ctrl ports, so that the
// model and the logic bench run before the full controller exists. It holds a plain register file,
// maps standby onto a disable that keeps the codes as a preset, and has no frequency monitor and no
// watchdog. It is not part of the product.
module walphase_ctrl (
  input  logic        rst_n,
  input  logic        uclk,
  input  logic        early,
  input  logic        late,
  input  logic        win,
  input  logic [21:0] tdc_q,
  output logic        tdc_arm,
  output logic [6:0]  range_t,
  output logic [3:0]  coarse_t,
  output logic [4:0]  fine_b,
  output logic [7:0]  strobe_sel,
  output logic        rx_en,
  output logic        pd_en,
  output logic        lock,
  output logic        err,
  input  logic        pclk,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata
);

  // Registers on pclk

  logic       enable, standby, override, preset;
  logic [2:0] range_reg, coarse_reg, strobe_reg;
  logic [4:0] fine_reg, k_reg;
  logic [7:0] monitor_low, monitor_high;
  logic [1:0] ack_pipe;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      {standby, override, preset} <= '0;
      enable <= 1'b1;
      range_reg <= '0;
      coarse_reg <= '0;
      fine_reg <= '0;
      strobe_reg <= 3'd1;
      k_reg <= 5'd23;
      monitor_low <= 8'd82;
      monitor_high <= 8'd176;
    end else if (we)
      case (addr)
        4'd0: {preset, override, standby, enable} <= wdata[3:0];
        4'd1: range_reg <= wdata[2:0];
        4'd2: coarse_reg <= wdata[2:0];
        4'd3: fine_reg <= wdata[4:0];
        4'd4: strobe_reg <= wdata[2:0];
        4'd5: k_reg <= wdata[4:0];
        4'd6: monitor_low <= wdata;
        4'd7: monitor_high <= wdata;
        default: ;
      endcase

  // Into uclk

  logic [1:0] enable_pipe, standby_pipe, override_pipe, preset_pipe;
  logic       standby_u, resume;
  logic [2:0] kept_range, kept_coarse;
  logic [4:0] kept_fine;
  logic [2:0] range, coarse, state;
  logic [4:0] fine;
  logic [30:0] fine_lines;
  logic [6:0] core_range_t;
  logic [3:0] core_coarse_t;

  always_ff @(posedge uclk or negedge rst_n)
    if (!rst_n) begin
      enable_pipe <= '0;
      standby_pipe <= '0;
      override_pipe <= '0;
      preset_pipe <= '0;
    end else begin
      enable_pipe <= {enable_pipe[0], enable};
      standby_pipe <= {standby_pipe[0], standby};
      override_pipe <= {override_pipe[0], override};
      preset_pipe <= {preset_pipe[0], preset};
    end

  assign standby_u = standby_pipe[1];

  // Codes in use are kept at standby entry and offered back as a preset until the sequencer leaves reset
  always_ff @(posedge uclk or negedge rst_n)
    if (!rst_n) begin
      resume <= 1'b0;
      kept_range <= '0;
      kept_coarse <= '0;
      kept_fine <= '0;
    end else if (standby_u && !resume) begin
      resume <= 1'b1;
      kept_range <= range;
      kept_coarse <= coarse;
      kept_fine <= fine;
    end else if (resume && !standby_u && state != 3'd0)
      resume <= 1'b0;

  ctrl core (
    .uclk          (uclk),
    .rst_n         (rst_n),
    .enable        (enable_pipe[1] && !standby_u),
    .early         (early),
    .late          (late),
    .win           (win),
    .tdc_q         (tdc_q),
    .preset_en     (resume || preset_pipe[1]),
    .preset_range  (resume ? kept_range : range_reg),
    .preset_coarse (resume ? kept_coarse : coarse_reg),
    .preset_fine   (resume ? kept_fine : fine_reg),
    .k             (k_reg),
    .tdc_arm       (tdc_arm),
    .range_t       (core_range_t),
    .coarse_t      (core_coarse_t),
    .fine_t        (fine_lines),
    .range         (range),
    .coarse        (coarse),
    .fine          (fine),
    .lock          (lock),
    .err           (err),
    .state         (state)
  );

  always_comb begin
    range_t = core_range_t;
    coarse_t = core_coarse_t;
    fine_b = fine;
    if (override_pipe[1]) begin
      for (int i = 0; i < 7; i++)
        range_t[i] = range_reg > 3'(i);
      for (int i = 0; i < 4; i++)
        coarse_t[i] = coarse_reg > 3'(i);
      fine_b = fine_reg;
    end
  end

  // Standby acknowledged back on pclk; the receiver stops only then

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n)
      ack_pipe <= '0;
    else
      ack_pipe <= {ack_pipe[0], standby_u && state == 3'd0 && !lock};

  assign rx_en = !(standby && ack_pipe[1]);
  assign pd_en = rx_en;

  always_comb
    for (int i = 0; i < 8; i++)
      strobe_sel[i] = strobe_reg == 3'(i);

  // Read port

  always_comb
    case (addr)
      4'd0: rdata = {4'd0, preset, override, standby, enable};
      4'd1: rdata = {5'd0, override_pipe[1] ? range_reg : range};
      4'd2: rdata = {5'd0, override_pipe[1] ? coarse_reg : coarse};
      4'd3: rdata = {3'd0, override_pipe[1] ? fine_reg : fine};
      4'd4: rdata = {5'd0, strobe_reg};
      4'd5: rdata = {3'd0, k_reg};
      4'd6: rdata = monitor_low;
      4'd7: rdata = monitor_high;
      4'd8: rdata = {2'd0, state, ack_pipe[1], err, lock};
      4'd10: rdata = {3'd0, core.count_q};
      default: rdata = 8'd0;
    endcase

endmodule
