`timescale 1ns / 1ps

module phase_encoder (
    input  logic [5:0] state,
    output logic [3:0] phase,
    output logic       valid
);

  always_comb begin
    valid = 1'b1;
    case (state)
      6'b000000: phase = 4'd0;
      6'b000001: phase = 4'd1;
      6'b000011: phase = 4'd2;
      6'b000111: phase = 4'd3;
      6'b001111: phase = 4'd4;
      6'b011111: phase = 4'd5;
      6'b111111: phase = 4'd6;
      6'b111110: phase = 4'd7;
      6'b111100: phase = 4'd8;
      6'b111000: phase = 4'd9;
      6'b110000: phase = 4'd10;
      6'b100000: phase = 4'd11;
      default: begin
        phase = 4'd0;
        valid = 1'b0;
      end
    endcase
  end

endmodule
