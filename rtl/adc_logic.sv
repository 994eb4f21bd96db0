`timescale 1ns / 1ps

module adc_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DONE,
    input  logic       RING_RST,
    input  logic       PH0,
    input  logic       PH3,
    input  logic [5:0] Q,
    input  logic       SIGN,
    input  logic       TEST_Q,
    output logic [9:0] DOUT
);

  localparam int CountWidth = 7;

  // coarse counters, cleared while the ring is held
  logic [CountWidth-1:0] count_a, count_b;
  logic                  overflow_a, overflow_b;

  ring_counter #(.WIDTH(CountWidth)) counter_a (
      .phase(PH0),
      .clear(RING_RST),
      .count(count_a),
      .overflow(overflow_a)
  );

  ring_counter #(.WIDTH(CountWidth)) counter_b (
      .phase(PH3),
      .clear(RING_RST),
      .count(count_b),
      .overflow(overflow_b)
  );

  // the counters hold garbage until their first clear, so words stay at zero
  // until a window that followed a completed clear has been captured
  logic armed, captured;

  always_ff @(negedge RING_RST or negedge RST_N)
    if (!RST_N) armed <= 1'b0;
    else armed <= 1'b1;

  always_ff @(posedge DONE or negedge RST_N)
    if (!RST_N) captured <= 1'b0;
    else captured <= armed;

  // capture at DONE
  logic [5:0]            state_held;
  logic                  sign_held, test_held;
  logic [CountWidth-1:0] count_a_held, count_b_held;
  logic                  overflow_a_held, overflow_b_held;

  // the reset only gives these flops a defined state at power-up; captured keeps the word at zero
  always_ff @(posedge DONE or negedge RST_N)
    if (!RST_N) begin
      state_held      <= '0;
      sign_held       <= 1'b0;
      test_held       <= 1'b0;
      count_a_held    <= '0;
      count_b_held    <= '0;
      overflow_a_held <= 1'b0;
      overflow_b_held <= 1'b0;
    end else begin
      state_held      <= Q;
      sign_held       <= SIGN;
      test_held       <= TEST_Q;
      count_a_held    <= count_a;
      count_b_held    <= count_b;
      overflow_a_held <= overflow_a;
      overflow_b_held <= overflow_b;
    end

  // fine phase
  logic [3:0] phase;
  logic       valid;

  phase_encoder encoder (
      .state(state_held),
      .phase(phase),
      .valid(valid)
  );

  // counter selection
  // A is read where the ring stopped at least 1.5 positions from both edges of
  // PH0 (0|1, 6|7), B elsewhere, because the counter on a stage stopped in
  // mid-edge may have caught a half edge
  logic                  use_a, past_b_edge;
  logic [CountWidth-1:0] selected, coarse;
  logic                  overflow;

  always_comb begin
    case (phase)
      4'd2, 4'd3, 4'd4, 4'd8, 4'd9, 4'd10: use_a = 1'b1;
      default: use_a = 1'b0;
    endcase
    past_b_edge = phase >= 4'd4;
    selected    = use_a ? count_a_held : count_b_held;
    overflow    = use_a ? overflow_a_held : overflow_b_held;

    // an empty counter here means a lost edge; read it as zero, not as a wrap
    if (use_a || past_b_edge) coarse = (selected == '0) ? '0 : selected - 1'b1;
    else coarse = selected;
  end

  // word
  logic [10:0] count;
  logic [9:0]  count_low;
  logic        saturated;
  logic [9:0]  word;

  assign count     = 11'(coarse) * 11'd12 + 11'(phase);
  assign count_low = count[9:0];
  assign saturated = overflow || count > 11'd1023;

  always_comb begin
    if (!valid) word = 10'd1023;
    else if (test_held) word = saturated ? 10'd1023 : count_low;
    else if (sign_held) word = (saturated || count > 11'd511) ? 10'd1023 : 10'd512 + count_low;
    else word = (saturated || count > 11'd512) ? 10'd0 : 10'd512 - count_low;
  end

  // output register
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) DOUT <= '0;
    else DOUT <= captured ? word : '0;

endmodule
