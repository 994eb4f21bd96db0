`timescale 1ns / 1ps

module reset_test;

  // every input other than RST_N starts unknown
  logic       clk;
  logic       rst_n;
  logic       done;
  logic       ring_rst;
  logic       ph0;
  logic       ph3;
  logic [5:0] q;
  logic       sign;
  logic       test_q;
  logic [9:0] dout;

  adc_logic dut (
      .CLK(clk),
      .RST_N(rst_n),
      .DONE(done),
      .RING_RST(ring_rst),
      .PH0(ph0),
      .PH3(ph3),
      .Q(q),
      .SIGN(sign),
      .TEST_Q(test_q),
      .DOUT(dout)
  );

  int unknown_outputs = 0;
  int first_word_errors = 0;

  task automatic sample(string name);
    for (int k = 0; k < 10; k++)
      if (dout[k] === 1'bx || dout[k] === 1'bz) begin
        unknown_outputs++;
        $display("FAIL %s: DOUT[%0d] is %b", name, k, dout[k]);
      end
  endtask

  task automatic wait_until(realtime at);
    #(at - $realtime);
  endtask

  // the first window runs on counters that were never cleared
  task automatic cycle(int index);
    realtime start = $realtime;

    clk = 1'b1;
    #0.3 ring_rst = 1'b0;
    for (int i = 0; i < 40; i++) begin
      #0.6 ph0 = ~ph0;
      if (i % 2) ph3 = ~ph3;
    end

    wait_until(start + 20.0);
    sample($sformatf("cycle %0d", index));
    if (index < 2 && dout !== 10'd0) begin
      first_word_errors++;
      $display("FAIL word %0d after reset is %b", index, dout);
    end

    wait_until(start + 50.0);
    clk = 1'b0;
    #1.2 q = 6'b000111;
    sign = 1'b1;
    #1.8 done = 1'b1;
    #2 ring_rst = 1'b1;
    ph0 = 1'b0;
    ph3 = 1'b0;
    done <= #48 1'b0;
    wait_until(start + 100.0);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #9 sample("reset with unknown inputs");

    // inputs known, reset still asserted
    clk = 1'b0;
    done = 1'b0;
    ph0 = 1'b0;
    ph3 = 1'b0;
    q = '0;
    sign = 1'b0;
    test_q = 1'b0;
    #10 ring_rst = 1'b0;
    #10 sample("reset with known inputs");

    #10 rst_n = 1'b1;
    #60;
    for (int index = 0; index < 4; index++) cycle(index);
    sample("end");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("first_word_errors = %0d", first_word_errors);
    if ((unknown_outputs != 0 || first_word_errors != 0) && !$test$plusargs("report")) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
