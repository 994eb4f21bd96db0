`timescale 1ns / 1ps

module adc_model_top;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       TEST = 1'b0;
  real        VINP, VINN, VDD;
  logic       DONE, RING_RST, PH0, PH3, SIGN, TEST_Q;
  logic [5:0] Q;
  logic [9:0] DOUT;

  adc_front_model front (
      .CLK(CLK),
      .TEST(TEST),
      .VINP(VINP),
      .VINN(VINN),
      .VDD(VDD),
      .DONE(DONE),
      .RING_RST(RING_RST),
      .PH0(PH0),
      .PH3(PH3),
      .Q(Q),
      .SIGN(SIGN),
      .TEST_Q(TEST_Q),
      .count(),
      .held_stage(),
      .held_rising(),
      .held_fraction(),
      .held_caught(),
      .held_latched()
  );

  adc_logic conversion_logic (
      .CLK(CLK),
      .RST_N(RST_N),
      .DONE(DONE),
      .RING_RST(RING_RST),
      .PH0(PH0),
      .PH3(PH3),
      .Q(Q),
      .SIGN(SIGN),
      .TEST_Q(TEST_Q),
      .DOUT(DOUT)
  );

  localparam real Pi = 3.14159265358979;
  localparam real ClockPeriodNs = 100.0;
  localparam real RippleGridNs = 1.0;

  always #(ClockPeriodNs / 2.0) CLK = ~CLK;

  // options
  string levels_path, out_path;
  bit    use_levels, use_sine, use_ripple;
  int    conversions, cycles;
  real   amplitude_mv, ripple_mv, ripple_hz, frequency_ghz;
  real   levels[$];
  int    out_file;

  task automatic read_levels(string path);
    int    file, number;
    string line, extra, word;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open levels file %s", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      if ($sscanf(line, "%s", word) != 1) continue;
      if ($sscanf(line, "%f%s", value, extra) != 1)
        $fatal(1, "%s line %0d is not one level in mV", path, number);
      levels.push_back(value);
    end
    $fclose(file);
    if (levels.size() == 0) $fatal(1, "%s holds no levels", path);
  endtask

  task automatic set_differential(real millivolts);
    VINP = front.vcm_v + millivolts * 0.5e-3;
    VINN = front.vcm_v - millivolts * 0.5e-3;
  endtask

  initial begin
    bit has_ripple_mv, has_ripple_hz;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    use_levels = $value$plusargs("levels=%s", levels_path);
    use_sine = $value$plusargs("sine=%d", conversions);
    if (use_levels == use_sine) $fatal(1, "give exactly one of +levels=FILE and +sine=N");
    if (use_sine) begin
      if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("amplitude_mv=%f", amplitude_mv))
        $fatal(1, "+sine=N needs +cycles=M and +amplitude_mv=A");
      if (conversions < 1 || cycles < 1 || 2 * cycles >= conversions)
        $fatal(1, "+sine=%0d +cycles=%0d is not a sine below Nyquist", conversions, cycles);
      frequency_ghz = real'(cycles) / (real'(conversions) * ClockPeriodNs);
    end else begin
      read_levels(levels_path);
      conversions = levels.size();
    end
    has_ripple_mv = $value$plusargs("ripple_mv=%f", ripple_mv);
    has_ripple_hz = $value$plusargs("ripple_hz=%f", ripple_hz);
    if (has_ripple_mv != has_ripple_hz) $fatal(1, "+ripple_mv=R and +ripple_hz=F go together");
    use_ripple = has_ripple_mv;

    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);

    wait (front.loaded);
    VDD = front.vdd_v;
    set_differential(0.0);

    // asserted by an edge, because an initial value wakes no flop
    #1 RST_N = 1'b0;
    #119 RST_N = 1'b1;
  end

  // The model takes its inputs at one instant after each edge, so the sine is set 1 ps before that
  // instant to its value there. VDD moves on a grid of 1 ns, fine enough for the ring period,
  // which the model reads at its own transitions.
  always @(posedge CLK)
    if (use_sine) begin
      #(front.sample_ns - 0.001);
      set_differential(amplitude_mv * $sin(2.0 * Pi * frequency_ghz * ($realtime + 0.001)));
    end

  initial begin
    wait (front.loaded);
    if (use_ripple)
      forever begin
        #(RippleGridNs);
        VDD = front.vdd_v + ripple_mv * 0.5e-3 * $sin(2.0 * Pi * ripple_hz * 1.0e-9 * $realtime);
      end
  end

  // The edge at 50 ns converts in reset and the one at 150 ns is the unjudged conversion at 0 mV.
  // The word of the conversion at edge e is on DOUT after edge e + 1, and a level is applied 5 ns
  // after the edge before its conversion.
  int edge_index = -1;
  int written = 0;

  always @(posedge CLK) begin
    edge_index++;
    #1;
    if (edge_index >= 3) begin
      if ($isunknown(DOUT)) $fatal(1, "DOUT is unknown at %0t", $realtime);
      $fdisplay(out_file, "%0d", DOUT);
      written++;
      if (written == conversions) begin
        $fclose(out_file);
        $finish;
      end
    end
    #4;
    if (use_levels && edge_index >= 1 && edge_index - 1 < levels.size()) set_differential(levels[edge_index-1]);
  end

endmodule
