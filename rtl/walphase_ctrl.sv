`timescale 1ns / 1ps

// Controller of walphase: the sequencer on the update clock, the register block and the
// frequency monitor on the host clock, and the synchronisers between them. lock, out_en and
// err leave through one gate each, because the monitor must be able to clear lock, close the
// outputs and raise err while uclk is stopped.
module walphase_ctrl (
  input  logic        rst_n,

  // Update clock domain
  input  logic        uclk,
  input  logic        early,
  input  logic        late,
  input  logic        win,
  input  logic [21:0] tdc_q,
  input  logic        line_long,
  input  logic        line_short,
  output logic        tdc_arm,
  output logic [6:0]  range_t,
  output logic [3:0]  coarse_t,
  output logic [4:0]  fine_b,
  output logic        load,
  output logic        line_run,
  output logic        line_hold,
  output logic        out_en,
  output logic        lock,
  output logic        err,

  // Host clock domain
  input  logic        pclk,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic [7:0]  strobe_sel,
  output logic        rx_en,
  output logic        pd_en
);

  // Resets

  logic uclk_reset_n, pclk_reset_n;

  // The sequencer starts on the third uclk edge after the reset, when the settings that
  // cross into uclk below have been sampled the three times they need.
  reset_synchroniser #(.STAGES(3)) uclk_reset (.clk(uclk), .rst_n, .reset_n(uclk_reset_n));
  reset_synchroniser pclk_reset (.clk(pclk), .rst_n, .reset_n(pclk_reset_n));

  // Register block and monitor on pclk

  logic       enable, standby, override, preset;
  logic [2:0] code_range, code_coarse;
  logic [4:0] code_fine, k;
  logic [9:0] monitor_low, monitor_high, monitor_count;
  logic       monitor_err;
  logic [1:0] monitor_cause;

  logic [2:0] range_read, coarse_read, state_read;
  logic [4:0] fine_read, count_read;
  logic [2:0] cause_read;
  logic       lock_read, err_read, ack_read;

  regs registers (
    .pclk,
    .reset_n       (pclk_reset_n),
    .addr,
    .wdata,
    .we,
    .rdata,
    .enable,
    .standby,
    .override,
    .preset,
    .code_range,
    .code_coarse,
    .code_fine,
    .k,
    .monitor_low,
    .monitor_high,
    .strobe_sel,
    .rx_en,
    .pd_en,
    .range_in_use  (range_read),
    .coarse_in_use (coarse_read),
    .fine_in_use   (fine_read),
    .lock          (lock_read),
    .err           (err_read),
    .standby_ack   (ack_read),
    .state         (state_read),
    .cause         ({cause_read, monitor_cause}),
    .count         (count_read),
    .monitor_count
  );

  monitor frequency (
    .uclk,
    .uclk_reset_n,
    .pclk,
    .reset_n (pclk_reset_n),
    .enable,
    .hold    (standby || !rx_en),
    .low     (monitor_low),
    .high    (monitor_high),
    .err     (monitor_err),
    .cause   (monitor_cause),
    .count   (monitor_count)
  );

  // Into uclk, each with the register's reset value. These flops leave reset with rst_n
  // itself, so that they sample while the sequencer is still held.

  logic       enable_u, standby_u, override_u, preset_u, monitor_err_u;
  logic [2:0] code_range_u, code_coarse_u;
  logic [4:0] code_fine_u, k_u;

  synchroniser #(.RESET_VALUE(1'b1)) enable_sync (
    .clk(uclk), .reset_n(rst_n), .d(enable), .q(enable_u));
  synchroniser standby_sync (
    .clk(uclk), .reset_n(rst_n), .d(standby), .q(standby_u));
  synchroniser override_sync (
    .clk(uclk), .reset_n(rst_n), .d(override), .q(override_u));
  synchroniser preset_sync (
    .clk(uclk), .reset_n(rst_n), .d(preset), .q(preset_u));
  synchroniser monitor_sync (
    .clk(uclk), .reset_n(rst_n), .d(monitor_err), .q(monitor_err_u));

  bus_synchroniser #(.WIDTH(11)) code_sync (
    .clk(uclk), .reset_n(rst_n), .d({code_range, code_coarse, code_fine}),
    .q({code_range_u, code_coarse_u, code_fine_u}));
  bus_synchroniser #(.WIDTH(5), .RESET_VALUE(5'd21)) k_sync (
    .clk(uclk), .reset_n(rst_n), .d(k), .q(k_u));

  // Sequencer on uclk

  logic [2:0] range, coarse, state, cause;
  logic [4:0] fine, count;
  logic       ctrl_lock, ctrl_err, ctrl_out_en, standby_ack;

  ctrl core (
    .uclk,
    .reset_n       (uclk_reset_n),
    .enable        (enable_u),
    .standby       (standby_u),
    .override      (override_u),
    .preset        (preset_u),
    .code_range    (code_range_u),
    .code_coarse   (code_coarse_u),
    .code_fine     (code_fine_u),
    .k             (k_u),
    .monitor_fault (monitor_err_u),
    .early,
    .late,
    .win,
    .tdc_q,
    .tdc_arm,
    .line_long,
    .line_short,
    .range_t,
    .coarse_t,
    .fine_b,
    .load,
    .line_run,
    .line_hold,
    .out_en        (ctrl_out_en),
    .range,
    .coarse,
    .fine,
    .lock          (ctrl_lock),
    .err           (ctrl_err),
    .standby_ack,
    .state,
    .cause,
    .count
  );

  // Status pins, and the output enable that follows lock
  assign lock = ctrl_lock && !monitor_err;
  assign out_en = ctrl_out_en && !monitor_err;
  assign err = ctrl_err || monitor_err;

  // Back into pclk

  synchroniser lock_sync (
    .clk(pclk), .reset_n(pclk_reset_n), .d(lock), .q(lock_read));
  synchroniser err_sync (
    .clk(pclk), .reset_n(pclk_reset_n), .d(err), .q(err_read));
  synchroniser ack_sync (
    .clk(pclk), .reset_n(pclk_reset_n), .d(standby_ack), .q(ack_read));

  bus_synchroniser #(.WIDTH(22)) status_sync (
    .clk(pclk), .reset_n(pclk_reset_n),
    .d({range, coarse, fine, state, cause, count}),
    .q({range_read, coarse_read, fine_read, state_read, cause_read, count_read}));

endmodule
