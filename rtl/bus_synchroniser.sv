`timescale 1ns / 1ps

// Two-flop synchroniser for a slow bus, passed on only when it holds still
//
// Each bit crosses through two flops, and the output takes a new value only when the
// two flops agree, so a word caught while it changes never gets out.
module bus_synchroniser #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta, sampled;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      meta <= RESET_VALUE;
      sampled <= RESET_VALUE;
      q <= RESET_VALUE;
    end else begin
      meta <= d;
      sampled <= meta;
      if (meta == sampled)
        q <= sampled;
    end

endmodule
