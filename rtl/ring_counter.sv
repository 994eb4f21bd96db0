`timescale 1ns / 1ps

module ring_counter #(
    parameter int WIDTH = 7
) (
    input  logic             phase,
    input  logic             clear,
    output logic [WIDTH-1:0] count,
    output logic             overflow
);

  // ripple chain
  logic [WIDTH:0] stage_clock;

  assign stage_clock[0] = phase;

  for (genvar k = 0; k < WIDTH; k++) begin : stage
    always_ff @(posedge stage_clock[k] or posedge clear)
      if (clear) count[k] <= 1'b0;
      else count[k] <= ~count[k];

    assign stage_clock[k+1] = ~count[k];
  end

  // the top bit falls only when the count wraps, so a ring in a higher mode
  // leaves a flag instead of a small count
  always_ff @(posedge stage_clock[WIDTH] or posedge clear)
    if (clear) overflow <= 1'b0;
    else overflow <= 1'b1;

endmodule
