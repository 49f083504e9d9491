`timescale 1ns / 1ps

// Reset asserted at once and released on the clock edge numbered STAGES
module reset_synchroniser #(
  parameter int STAGES = 2
) (
  input  logic clk,
  input  logic rst_n,
  output logic reset_n
);

  logic [STAGES-1:0] pipe;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      pipe <= '0;
    else
      pipe <= {pipe[STAGES-2:0], 1'b1};

  assign reset_n = pipe[STAGES-1];

endmodule
