`timescale 1ns / 1ps

module bench_channel #(
    parameter bit         THREE_WAVE  = 1'b0,
    parameter bit         STUCK       = 1'b0,
    parameter logic [5:0] STUCK_STATE = 6'b010101
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  real        VINP,
    input  real        VINN,
    input  real        VDD,
    output logic [9:0] DOUT
);

  logic       DONE, RING_RST, PH0, PH3, SIGN, TEST_Q;
  logic [5:0] Q;
  int         count, held_stage;
  logic       held_rising, held_caught, held_latched;
  real        held_fraction;

  adc_front_model #(
      .THREE_WAVE(THREE_WAVE),
      .STUCK(STUCK),
      .STUCK_STATE(STUCK_STATE)
  ) front (
      .*
  );

  adc_logic dut (.*);

endmodule

module logic_bench;

  localparam int Channels = 5;
  localparam logic [17:0] StuckStates = {6'b110111, 6'b000100, 6'b010101};

  logic                     CLK = 1'b0;
  logic                     RST_N;
  logic                     TEST = 1'b0;
  real                      VINP, VINN, VDD;
  logic [Channels-1:0][9:0] dout;

  bench_channel main (.*, .DOUT(dout[0]));
  bench_channel #(.THREE_WAVE(1'b1)) wave (.*, .DOUT(dout[1]));

  for (genvar i = 0; i < 3; i++) begin : stuck
    bench_channel #(
        .STUCK(1'b1),
        .STUCK_STATE(StuckStates[6*i+:6])
    ) channel (.*, .DOUT(dout[2+i]));
  end

  always #50 CLK = ~CLK;

  // model parameters, for choosing inputs
  real vdd_v, vcm_v, period_ns, period_start_ns, period_settle_ns, period_vdd_ns_v, start_latency_ns, en_extension_ns;
  real tp_mid_ns, tn_mid_ns, tp_gain_ns_v, tn_gain_ns_v, tp_vdd_ns_v, tn_vdd_ns_v;
  real ramp_start_ns, win_rise_ns, win_fall_ns;

  // differential input that puts TP the given time after TN
  function automatic real input_for(real difference_ns, real supply_v);
    real offset_ns = tp_mid_ns - tn_mid_ns + (tp_vdd_ns_v - tn_vdd_ns_v) * (supply_v - vdd_v);
    return 2.0 * (difference_ns - offset_ns) / (tp_gain_ns_v + tn_gain_ns_v);
  endfunction

  // time from EN rise to step x of the model's ring, stepped as the model steps it, with its
  // period scaled by the supply
  function automatic real step_time(real steps, real scale);
    real time_ns = start_latency_ns;
    real delay;
    for (int k = 0; k <= int'($floor(steps)); k++) begin
      delay = scale * (period_ns - (period_ns - period_start_ns) * $exp(-time_ns / period_settle_ns)) / 12.0;
      time_ns += k < $floor(steps) ? delay : (steps - $floor(steps)) * delay;
    end
    return time_ns;
  endfunction

  // crossing difference that leaves a given number of whole steps and a fraction of the next
  function automatic real difference_for(int steps, real fraction);
    return step_time(steps - 1 + fraction, 1.0) - en_extension_ns;
  endfunction

  // A window that ends at WIN fall (test mode from WIN rise, both sides over range from the ramp
  // start) is set by the ring's speed alone, so the supply is moved to choose its count. Counts
  // beyond those of the supply range need a supply far outside it, which the linear model accepts.
  function automatic real supply_for(int steps, real fraction, real start_ns);
    real length = win_fall_ns + en_extension_ns - start_ns;
    real count = steps - 1 + fraction;
    real low = 0.1, high = 10.0, scale;
    if (period_vdd_ns_v == 0.0) return vdd_v;
    repeat (50) begin
      scale = 0.5 * (low + high);
      if (step_time(count, scale) > length) high = scale;
      else low = scale;
    end
    return vdd_v + (scale - 1.0) * period_ns / period_vdd_ns_v;
  endfunction

  // early side at the ramp start and late side after WIN fall, 1 ns clear of both
  function automatic real over_range_input(bit sign, real supply_v);
    real late, early;
    if (sign) begin
      late = 2.0 * (win_fall_ns + 1.0 - tp_mid_ns - tp_vdd_ns_v * (supply_v - vdd_v)) / tp_gain_ns_v;
      early = 2.0 * (tn_mid_ns + tn_vdd_ns_v * (supply_v - vdd_v) - ramp_start_ns + 1.0) / tn_gain_ns_v;
      return late > early ? late : early;
    end
    late = 2.0 * (win_fall_ns + 1.0 - tn_mid_ns - tn_vdd_ns_v * (supply_v - vdd_v)) / tn_gain_ns_v;
    early = 2.0 * (tp_mid_ns + tp_vdd_ns_v * (supply_v - vdd_v) - ramp_start_ns + 1.0) / tp_gain_ns_v;
    return late > early ? -late : -early;
  endfunction

  // cases
  string case_names[$];
  int    case_hits[$];

  task automatic require(string name);
    case_names.push_back(name);
    case_hits.push_back(0);
  endtask

  function automatic int case_index(string name);
    foreach (case_names[i]) if (case_names[i] == name) return i;
    $fatal(1, "bench: no case named '%s'", name);
    return -1;
  endfunction

  task automatic hit(string name);
    int index = case_index(name);
    case_hits[index]++;
  endtask

  function automatic int hits(string name);
    return case_hits[case_index(name)];
  endfunction

  function automatic string edge_word(bit rising);
    if (rising) return "rising";
    return "falling";
  endfunction

  function automatic string mode_word(bit test);
    if (test) return "test";
    return "conversion";
  endfunction

  function automatic string mid_edge_case(int stage, bit rising, bit caught, bit latched, bit test);
    string counter = "missed", latch = "old side";
    if (caught) counter = "caught";
    if (latched) latch = "new side";
    return $sformatf("PH%0d %s mid-edge, counter %s, latch %s, %s", stage, edge_word(rising), counter,
                     latch, mode_word(test));
  endfunction

  function automatic bit mid_edge_done(int stage, bit rising, bit test, int least);
    for (int combination = 0; combination < 4; combination++)
      if (hits(mid_edge_case(stage, rising, combination % 2, combination / 2, test)) < least) return 1'b0;
    return 1'b1;
  endfunction

  function automatic string stuck_case(int index, logic test, logic sign);
    if (test) return $sformatf("stuck latches %b, test", StuckStates[6*index+:6]);
    return $sformatf("stuck latches %b, sign %0d", StuckStates[6*index+:6], sign);
  endfunction

  initial begin
    require("DOUT during reset");
    require("first word after reset");
    for (int sign = 0; sign < 2; sign++)
      for (int count = 0; count <= 3; count++) require($sformatf("count %0d, sign %0d", count, sign));
    for (int sign = 0; sign < 2; sign++)
      for (int fine = 0; fine < 12; fine++) require($sformatf("position %0d, sign %0d", fine, sign));
    for (int fine = 0; fine < 12; fine++) require($sformatf("position %0d, test", fine));
    for (int sign = 0; sign < 2; sign++) require($sformatf("full scale, sign %0d", sign));
    require("count 511, sign 1");
    require("over range, sign 1");
    require("count 512, sign 0");
    require("over range, sign 0");
    for (int sign = 0; sign < 2; sign++) require($sformatf("counter overflow, sign %0d", sign));
    require("test count 1022");
    require("test count 1023");
    require("test count saturated");
    require("test counter overflow");
    require("window after a counter overflow");
    require("test window after a conversion");
    require("conversion after a test window");
    for (int test = 0; test < 2; test++)
      for (int fine = 0; fine < 12; fine += 3)
        for (int combination = 0; combination < 4; combination++)
          require(mid_edge_case(fine % 6, fine < 6, combination % 2, combination / 2, test));
    require("three-wave, test");
    for (int sign = 0; sign < 2; sign++) require($sformatf("three-wave, sign %0d", sign));
    for (int index = 0; index < 3; index++) begin
      require(stuck_case(index, 1'b1, 1'b0));
      for (int sign = 0; sign < 2; sign++) require(stuck_case(index, 1'b0, sign));
    end
  end

  // expected words
  function automatic bit thermometer(logic [5:0] state);
    logic [5:0] low = state[0] ? state : ~state;
    return (low & (low + 6'd1)) == '0;
  endfunction

  function automatic logic [9:0] word_for(int count, logic sign, logic test, logic [5:0] state);
    if (!thermometer(state)) return 10'd1023;
    if (test) return count > 1023 ? 10'd1023 : 10'(count);
    if (sign) return count > 511 ? 10'd1023 : 10'(512 + count);
    return count > 512 ? 10'd0 : 10'(512 - count);
  endfunction

  function automatic string channel_name(int index);
    if (index == 0) return "main";
    if (index == 1) return "three-wave";
    return $sformatf("stuck %b", StuckStates[6*(index-2)+:6]);
  endfunction

  int                       checks = 0;
  int                       failures = 0;
  int                       windows = 0;
  bit                       checking = 1'b0;
  bit                       pending = 1'b0;
  logic [Channels-1:0][9:0] expected;
  string                    window_label = "reset";
  bit                       window_full_scale = 1'b0;
  string                    checked_label;
  bit                       previous_test = 1'b0;
  bit                       previous_overflow = 1'b0;

  task automatic check_all(logic [9:0] want, string name);
    for (int i = 0; i < Channels; i++) begin
      checks++;
      if (dout[i] !== want) begin
        failures++;
        $display("FAIL %s, %s: DOUT %0d (%b), expected %0d", name, channel_name(i), dout[i], dout[i], want);
      end
    end
  endtask

  // each word 20 ns after the edge that puts it out, against the figures of its own window
  always @(posedge CLK) begin
    #20;
    if (pending)
      for (int i = 0; i < Channels; i++) begin
        checks++;
        if (dout[i] !== expected[i]) begin
          failures++;
          $display("FAIL %s, %s: DOUT %0d, expected %0d (count %0d)", checked_label, channel_name(i),
                   dout[i], expected[i], i == 0 ? main.count : -1);
        end
      end
  end

  always @(posedge main.DONE) begin
    int   count;
    logic sign, test;

    expected[0] = word_for(main.count, main.SIGN, main.TEST_Q, main.Q);
    expected[1] = word_for(wave.count, wave.SIGN, wave.TEST_Q, wave.Q);
    expected[2] = word_for(stuck[0].channel.count, stuck[0].channel.SIGN, stuck[0].channel.TEST_Q, stuck[0].channel.Q);
    expected[3] = word_for(stuck[1].channel.count, stuck[1].channel.SIGN, stuck[1].channel.TEST_Q, stuck[1].channel.Q);
    expected[4] = word_for(stuck[2].channel.count, stuck[2].channel.SIGN, stuck[2].channel.TEST_Q, stuck[2].channel.Q);
    checked_label = window_label;
    pending = checking;

    // cases hit, from the model's own figures
    if (checking) begin
      windows++;
      count = main.count;
      sign = main.SIGN;
      test = main.TEST_Q;
      if (test) begin
        if (!previous_test) hit("test window after a conversion");
        if (count >= 12 && count <= 1023) hit($sformatf("position %0d, test", count % 12));
        if (count == 1022) hit("test count 1022");
        if (count == 1023) hit("test count 1023");
        if (count > 1023 && count < 1536) hit("test count saturated");
        if (count >= 1536) hit("test counter overflow");
      end else begin
        if (previous_test) hit("conversion after a test window");
        if (count <= 3) hit($sformatf("count %0d, sign %0d", count, sign));
        if (count >= 12 && count <= 511) hit($sformatf("position %0d, sign %0d", count % 12, sign));
        if (window_full_scale && count <= 511) hit($sformatf("full scale, sign %0d", sign));
        if (sign && count == 511) hit("count 511, sign 1");
        if (sign && count > 511 && count < 1536) hit("over range, sign 1");
        if (!sign && count == 512) hit("count 512, sign 0");
        if (!sign && count > 512 && count < 1536) hit("over range, sign 0");
        if (count >= 1536) hit($sformatf("counter overflow, sign %0d", sign));
      end
      if (previous_overflow) hit("window after a counter overflow");
      previous_test = test;
      previous_overflow = count >= 1536;

      if ((main.held_stage == 0 || main.held_stage == 3) && main.held_fraction >= 0.25 && main.held_fraction <= 0.75)
        hit(mid_edge_case(main.held_stage, main.held_rising, main.held_caught, main.held_latched, test));

      if (!thermometer(wave.Q) && wave.count >= 36) begin
        if (test) hit("three-wave, test");
        else hit($sformatf("three-wave, sign %0d", sign));
      end
      if (!thermometer(stuck[0].channel.Q)) hit(stuck_case(0, test, sign));
      if (!thermometer(stuck[1].channel.Q)) hit(stuck_case(1, test, sign));
      if (!thermometer(stuck[2].channel.Q)) hit(stuck_case(2, test, sign));
    end
  end

  // one window: inputs set 60 ns after an edge, for the conversion at the next edge
  task automatic window(real differential_v, real supply_v, bit test, string label, bit full_scale = 1'b0);
    VINP = vcm_v + differential_v / 2.0;
    VINN = vcm_v - differential_v / 2.0;
    VDD = supply_v;
    TEST = test;
    window_label = label;
    window_full_scale = full_scale;
    @(posedge CLK);
    #60;
  endtask

  task automatic conversion(int steps, real fraction, bit sign, string label);
    real difference = difference_for(steps, fraction);
    window(input_for(sign ? difference : -difference, vdd_v), vdd_v, 1'b0, label);
  endtask

  task automatic test_window(int steps, real fraction, string label);
    window(0.0, supply_for(steps, fraction, win_rise_ns), 1'b1, label);
  endtask

  task automatic over_range(int steps, bit sign, string label);
    real supply = supply_for(steps, 0.25, ramp_start_ns);
    window(over_range_input(sign, supply), supply, 1'b0, label);
  endtask

  // Noise moves each stop by about half a step, so the stops near an edge are repeated over a
  // sweep of fractions until the counter and the latch have shown every combination.
  localparam int MidEdgeWindows = 6000;

  task automatic mid_edge_conversions(int fine);
    for (int k = 0; k < MidEdgeWindows && !mid_edge_done(fine % 6, fine < 6, 1'b0, 2); k++)
      conversion(24 + fine, 0.44 + 0.01 * (k % 13), k % 2, $sformatf("stop near step %0d", 24 + fine));
  endtask

  // test windows carry no input noise, so the held level is swept in 5 mV steps around mid-rail
  task automatic mid_edge_tests(int fine);
    real fraction, level_offset;
    for (int k = 0; k < 210 && !mid_edge_done(fine % 6, fine < 6, 1'b1, 2); k++) begin
      level_offset = -0.05 + 0.005 * (k % 21);
      fraction = fine < 6 ? 0.5 + level_offset / vdd_v : 0.5 - level_offset / vdd_v;
      test_window(504 + fine, fraction, $sformatf("test stop near step %0d", 504 + fine));
    end
  endtask

  initial begin
    // asserted by an edge, because an initial value wakes no flop
    #1 RST_N = 1'b0;
    wait (main.front.loaded);
    vdd_v = main.front.vdd_v;
    vcm_v = main.front.vcm_v;
    period_ns = main.front.period_ns;
    period_vdd_ns_v = main.front.period_vdd_ns_v;
    period_start_ns = main.front.period_start_ns;
    period_settle_ns = main.front.period_settle_ns;
    start_latency_ns = main.front.start_latency_ns;
    en_extension_ns = main.front.en_extension_ns;
    tp_mid_ns = main.front.tp_mid_ns;
    tn_mid_ns = main.front.tn_mid_ns;
    tp_gain_ns_v = main.front.tp_gain_ns_v;
    tn_gain_ns_v = main.front.tn_gain_ns_v;
    tp_vdd_ns_v = main.front.tp_vdd_ns_v;
    tn_vdd_ns_v = main.front.tn_vdd_ns_v;
    ramp_start_ns = main.front.ramp_start_ns;
    win_rise_ns = main.front.win_rise_ns;
    win_fall_ns = main.front.win_fall_ns;
    VINP = vcm_v;
    VINN = vcm_v;
    VDD = vdd_v;

    // reset
    @(posedge CLK);
    #20 check_all(10'd0, "during reset");
    hit("DOUT during reset");
    #50 RST_N = 1'b1;
    checking = 1'b1;
    @(posedge CLK);
    #20 check_all(10'd0, "first word after reset");
    hit("first word after reset");
    #40;

    // zero and small counts
    for (int k = 0; k < 40 && (hits("count 0, sign 0") < 2 || hits("count 0, sign 1") < 2); k++)
      window(input_for(0.0, vdd_v), vdd_v, 1'b0, "zero input");
    for (int count = 1; count <= 3; count++)
      for (int sign = 0; sign < 2; sign++)
        for (int k = 0; k < 20 && hits($sformatf("count %0d, sign %0d", count, sign)) < 2; k++)
          conversion(count, 0.3, sign, $sformatf("count %0d, sign %0d", count, sign));

    // every position
    for (int fine = 0; fine < 12; fine++)
      for (int sign = 0; sign < 2; sign++)
        for (int k = 0; k < 20 && hits($sformatf("position %0d, sign %0d", fine, sign)) < 2; k++)
          conversion(120 + fine, 0.3, sign, $sformatf("position %0d, sign %0d", fine, sign));

    // full scale
    for (int k = 0; k < 4; k++) window(k % 2 ? 0.25 : -0.25, vdd_v, 1'b0, "full scale", 1'b1);

    // test mode between conversions
    window(0.0, vdd_v, 1'b1, "test at the supply of the corner");
    conversion(40, 0.3, 1'b0, "conversion after test");
    test_window(1022, 0.25, "test 1022");
    conversion(200, 0.3, 1'b1, "conversion after test");
    test_window(1023, 0.25, "test 1023");
    test_window(1100, 0.25, "test 1100");
    conversion(300, 0.3, 1'b0, "conversion after test");
    for (int fine = 0; fine < 12; fine++) test_window(504 + fine, 0.3, $sformatf("test position %0d", fine));

    // over range and clipping
    over_range(511, 1'b1, "over range, count 511, sign 1");
    over_range(512, 1'b1, "over range, count 512, sign 1");
    over_range(600, 1'b1, "over range, count 600, sign 1");
    over_range(512, 1'b0, "over range, count 512, sign 0");
    over_range(513, 1'b0, "over range, count 513, sign 0");
    over_range(600, 1'b0, "over range, count 600, sign 0");

    // counter overflow, and the windows after it
    test_window(2000, 0.25, "test 2000");
    conversion(100, 0.3, 1'b1, "after overflow");
    over_range(1600, 1'b0, "over range, count 1600, sign 0");
    test_window(504, 0.3, "test after overflow");
    over_range(2000, 1'b1, "over range, count 2000, sign 1");
    conversion(100, 0.3, 1'b0, "after overflow");

    // stops in mid-edge of the counted stages
    for (int fine = 0; fine < 12; fine += 3) mid_edge_conversions(fine);
    for (int fine = 0; fine < 12; fine += 3) mid_edge_tests(fine);

    conversion(5, 0.3, 1'b0, "last");
    @(posedge CLK);
    #30;

    foreach (case_names[i])
      if (case_hits[i] == 0) begin
        failures++;
        $display("FAIL case not hit: %s", case_names[i]);
      end
    if ($test$plusargs("cases")) foreach (case_names[i]) $display("%6d  %s", case_hits[i], case_names[i]);
    $display("windows = %0d", windows);
    $display("cases = %0d", case_names.size());
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    // +report leaves the verdict to the figures
    if (failures != 0 && !$test$plusargs("report")) $fatal(1, "%0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
