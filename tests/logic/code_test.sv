`timescale 1ns / 1ps

module code_test;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       done = 1'b0;
  logic       ring_rst;
  logic       ph0 = 1'b0;
  logic       ph3 = 1'b0;
  logic [5:0] q = '0;
  logic       sign = 1'b0;
  logic       test_q = 1'b0;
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

  int checks = 0;
  int failures = 0;

  // ideal ring
  int position = 0;

  function automatic logic phase_level(int k, int at);
    int fine = at % 12;
    return fine > k && fine <= k + 6;
  endfunction

  function automatic logic [5:0] latched_state(int at);
    logic [5:0] state;
    for (int k = 0; k < 6; k++) state[k] = phase_level(k, at);
    return state;
  endfunction

  task automatic step_ring(real delay);
    #(delay);
    position++;
    ph0 = phase_level(0, position);
    ph3 = phase_level(3, position);
  endtask

  // word check, 20 ns after each rising edge of CLK
  logic [9:0] expected = '0;
  string      label = "reset";
  bit         pending = 1'b0;

  task automatic check(logic [9:0] want, string name);
    checks++;
    if (dout !== want) begin
      failures++;
      $display("FAIL %s: DOUT %0d (%b), expected %0d", name, dout, dout, want);
    end
  endtask

  always @(posedge clk) begin
    #20;
    if (pending) check(expected, label);
  end

  // stop options for the next window
  int         glitch = 0;  // 1: extra pulse on PH0, 2: on PH3
  int         resolve_next = 0;
  logic [5:0] invalid_state = '0;

  task automatic window(int transitions, bit sign_in, bit test_in, logic [9:0] want, string name);
    realtime start = $realtime;
    real     step;

    clk = 1'b1;
    #0.1 test_q = test_in;
    #0.2 ring_rst = 1'b0;

    // long counts, as from a ring in a higher mode, are squeezed into 40 ns
    step = transitions > 400 ? 40.0 / transitions : 0.1;
    #4.7 sign = sign_in;
    for (int i = 0; i < transitions; i++) step_ring(step);

    // half edge caught by one counter only
    if (glitch == 1) begin
      #0.03 ph0 = ~ph0;
      #0.03 ph0 = ~ph0;
    end
    if (glitch == 2) begin
      #0.03 ph3 = ~ph3;
      #0.03 ph3 = ~ph3;
    end

    #(start + 50.0 - $realtime) clk = 1'b0;
    #1.2 q = invalid_state != '0 ? invalid_state : latched_state(position + resolve_next);
    #1.8 done = 1'b1;
    expected = want;
    label = name;
    pending = 1'b1;

    #2 ring_rst = 1'b1;
    position = 0;
    ph0 = 1'b0;
    ph3 = 1'b0;
    done <= #48 1'b0;
    #45;

    glitch = 0;
    resolve_next = 0;
    invalid_state = '0;
  endtask

  // stop just before a counted edge; the latch may resolve either side of
  // it and the phase's own counter may or may not have caught it
  task automatic mid_edge(int base, int counter, bit caught, bit after, bit test_in);
    int    count = base + after;
    string name;

    name = $sformatf("mid-edge at %0d, counter %0d caught %0d, latched %0d, test %0d",
                     base, counter, caught, after, test_in);
    glitch = caught ? counter : 0;
    resolve_next = after;
    if (test_in) window(base, 1'b0, 1'b1, 10'(count), name);
    else window(base, 1'b1, 1'b0, 10'(512 + count), name);
  endtask

  initial begin
    // asserted by an edge, because an initial value wakes no flop
    #1 rst_n = 1'b0;
    ring_rst = 1'b1;
    #19 check(10'd0, "during reset");
    #10 rst_n = 1'b1;
    #70;

    // first window after reset, its word follows a zero word
    fork
      #20 check(10'd0, "first word after reset");
    join_none
    window(100, 1'b1, 1'b0, 10'd612, "first window after reset");

    // conversion codes
    window(0, 1'b1, 1'b0, 10'd512, "n 0 sign 1");
    window(0, 1'b0, 1'b0, 10'd512, "n 0 sign 0");
    window(1, 1'b1, 1'b0, 10'd513, "n 1 sign 1");
    window(5, 1'b0, 1'b0, 10'd507, "n 5 sign 0");
    for (int fine = 0; fine < 12; fine++) begin
      window(120 + fine, 1'b1, 1'b0, 10'(632 + fine), $sformatf("n %0d sign 1", 120 + fine));
      window(120 + fine, 1'b0, 1'b0, 10'(392 - fine), $sformatf("n %0d sign 0", 120 + fine));
    end
    window(357, 1'b1, 1'b0, 10'd869, "n 357 sign 1");
    window(357, 1'b0, 1'b0, 10'd155, "n 357 sign 0");
    window(511, 1'b1, 1'b0, 10'd1023, "n 511 sign 1");
    window(512, 1'b1, 1'b0, 10'd1023, "n 512 sign 1 clipped");
    window(512, 1'b0, 1'b0, 10'd0, "n 512 sign 0");
    window(513, 1'b0, 1'b0, 10'd0, "n 513 sign 0 clipped");

    // test mode toggled between windows
    window(500, 1'b0, 1'b1, 10'd500, "test 500");
    window(300, 1'b0, 1'b0, 10'd212, "n 300 sign 0 after test");
    window(499, 1'b1, 1'b1, 10'd499, "test 499");
    window(300, 1'b1, 1'b0, 10'd812, "n 300 sign 1 after test");
    window(1022, 1'b0, 1'b1, 10'd1022, "test 1022");
    window(1023, 1'b0, 1'b1, 10'd1023, "test 1023");
    window(1100, 1'b0, 1'b1, 10'd1023, "test 1100 saturated");

    // three-wave ring and counter overflow
    window(1500, 1'b0, 1'b1, 10'd1023, "test 1500 three-wave");
    window(2000, 1'b0, 1'b1, 10'd1023, "test 2000 counter overflow");
    window(1500, 1'b0, 1'b0, 10'd0, "n 1500 sign 0");
    window(2000, 1'b1, 1'b0, 10'd1023, "n 2000 sign 1");
    window(100, 1'b1, 1'b1, 10'd100, "test 100 after overflow");

    // invalid phase states
    invalid_state = 6'b010101;
    window(200, 1'b0, 1'b1, 10'd1023, "invalid 010101 test");
    invalid_state = 6'b000100;
    window(200, 1'b0, 1'b0, 10'd1023, "invalid 000100 sign 0");
    invalid_state = 6'b110111;
    window(200, 1'b1, 1'b0, 10'd1023, "invalid 110111 sign 1");

    // ring stopped mid-edge of PH0 and PH3, rising and falling
    for (int counted = 0; counted < 4; counted++)
      for (int combination = 0; combination < 4; combination++) begin
        mid_edge(360 + 3 * counted, counted % 2 ? 2 : 1, combination % 2, combination / 2, 1'b0);
        mid_edge(360 + 3 * counted, counted % 2 ? 2 : 1, combination % 2, combination / 2, 1'b1);
      end

    // last word
    window(0, 1'b0, 1'b0, 10'd512, "n 0 sign 0 last");
    #25;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    // +report leaves the verdict to the figures
    if (failures != 0 && !$test$plusargs("report")) $fatal(1, "%0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
