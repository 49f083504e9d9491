`timescale 1ns / 1ps

// Host register block on pclk. It holds the settings that cross into the update clock
// domain, the strobe select, and the receiver and detector enables. The enables drop
// only once the controller has acknowledged standby with its codes held and lock low,
// and only a cleared standby bit raises them again, since uclk stops while they are low.
module regs (
  input  logic       pclk,
  input  logic       reset_n,

  // Host port
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  // Settings
  output logic       enable,
  output logic       standby,
  output logic       override,
  output logic       preset,
  output logic [2:0] code_range,
  output logic [2:0] code_coarse,
  output logic [4:0] code_fine,
  output logic [4:0] k,
  output logic [9:0] monitor_low,
  output logic [9:0] monitor_high,
  output logic [7:0] strobe_sel,
  output logic       rx_en,
  output logic       pd_en,

  // Readback, synchronised into pclk
  input  logic [2:0] range_in_use,
  input  logic [2:0] coarse_in_use,
  input  logic [4:0] fine_in_use,
  input  logic       lock,
  input  logic       err,
  input  logic       standby_ack,
  input  logic [2:0] state,
  input  logic [4:0] cause,
  input  logic [4:0] count,
  input  logic [9:0] monitor_count
);

  localparam logic [3:0] CTRL     = 4'd0;
  localparam logic [3:0] RANGE    = 4'd1;
  localparam logic [3:0] COARSE   = 4'd2;
  localparam logic [3:0] FINE     = 4'd3;
  localparam logic [3:0] STROBE   = 4'd4;
  localparam logic [3:0] K        = 4'd5;
  localparam logic [3:0] MON_LOW  = 4'd6;
  localparam logic [3:0] MON_HIGH = 4'd7;
  localparam logic [3:0] STATUS   = 4'd8;
  localparam logic [3:0] CAUSE    = 4'd9;
  localparam logic [3:0] COUNT    = 4'd10;
  localparam logic [3:0] MONITOR  = 4'd11;
  localparam logic [3:0] MON_FRACTION = 4'd12;

  // The monitor counts uclk over 512 pclk cycles in 10 bits, so that one count is 0.3 % at
  // 266 MHz. MON_LOW, MON_HIGH and MONITOR hold the upper 8 bits and keep their old units
  // (uclk cycles per 128 pclk cycles), and MON_FRACTION holds the quarters below them. At a
  // 100 MHz pclk the reset thresholds of 339 and 686 flag a reference below 264.8 MHz or
  // above 535.9 MHz, so a count one off at a band edge is never flagged and one 1 % outside
  // always is.

  logic [3:0] control_q;
  logic [2:0] range_q, coarse_q, strobe_q;
  logic [4:0] fine_q, k_q;
  logic [9:0] low_q, high_q;

  // Writes

  always_ff @(posedge pclk or negedge reset_n)
    if (!reset_n) begin
      control_q <= 4'b0001;
      range_q <= '0;
      coarse_q <= '0;
      fine_q <= '0;
      strobe_q <= 3'd1;
      k_q <= 5'd21;
      low_q <= 10'd339;
      high_q <= 10'd686;
    end else if (we)
      case (addr)
        CTRL:     control_q <= wdata[3:0];
        RANGE:    range_q <= wdata[2:0];
        COARSE:   coarse_q <= wdata[2:0];
        FINE:     fine_q <= wdata[4:0];
        STROBE:   strobe_q <= wdata[2:0];
        K:        k_q <= wdata[4:0];
        MON_LOW:  low_q[9:2] <= wdata;
        MON_HIGH: high_q[9:2] <= wdata;
        MON_FRACTION: begin
          low_q[1:0] <= wdata[1:0];
          high_q[1:0] <= wdata[3:2];
        end
        default: ;
      endcase

  // Standby handshake. A release stays pending until the controller has dropped its
  // acknowledge, so a quick set, clear and set again never finds a stale one and gates
  // the receiver under a running controller.
  logic request_q, request_d, pending_q, pending_d, enables_q;

  always @* begin
    pending_d = pending_q;
    if (request_q && !control_q[1])
      pending_d = 1'b1;
    else if (!standby_ack)
      pending_d = 1'b0;
    request_d = control_q[1] && !pending_d;
  end

  always_ff @(posedge pclk or negedge reset_n)
    if (!reset_n) begin
      request_q <= 1'b0;
      pending_q <= 1'b0;
      enables_q <= 1'b1;
    end else begin
      request_q <= request_d;
      pending_q <= pending_d;
      enables_q <= !(request_d && standby_ack);
    end

  // Strobe select, one-hot from a flop
  always_ff @(posedge pclk or negedge reset_n)
    if (!reset_n)
      strobe_sel <= 8'b0000_0010;
    else
      strobe_sel <= 8'b0000_0001 << strobe_q;

  assign enable = control_q[0];
  assign standby = request_q;
  assign override = control_q[2];
  assign preset = control_q[3];
  assign code_range = range_q;
  assign code_coarse = coarse_q;
  assign code_fine = fine_q;
  assign k = k_q;
  assign monitor_low = low_q;
  assign monitor_high = high_q;
  assign rx_en = enables_q;
  assign pd_en = enables_q;

  // Reads
  always @*
    case (addr)
      CTRL:     rdata = {4'd0, control_q};
      RANGE:    rdata = {5'd0, range_in_use};
      COARSE:   rdata = {5'd0, coarse_in_use};
      FINE:     rdata = {3'd0, fine_in_use};
      STROBE:   rdata = {5'd0, strobe_q};
      K:        rdata = {3'd0, k_q};
      MON_LOW:  rdata = low_q[9:2];
      MON_HIGH: rdata = high_q[9:2];
      STATUS:   rdata = {2'd0, state, standby_ack, err, lock};
      CAUSE:    rdata = {3'd0, cause};
      COUNT:    rdata = {3'd0, count};
      MONITOR:  rdata = monitor_count[9:2];
      MON_FRACTION: rdata = {2'd0, monitor_count[1:0], high_q[1:0], low_q[1:0]};
      default:  rdata = 8'd0;
    endcase

endmodule
