`timescale 1ns / 1ps

// The three held-edge constants (the latch's offset spread, the counter buffer's trip above mid-rail
// and the band in which it passes a runt pulse) are the model's own and no block run measures them.
// They only decide stops in mid-edge, which the logic bench must show in every combination.
module adc_front_model #(
    parameter bit         THREE_WAVE     = 1'b0,
    parameter bit         STUCK          = 1'b0,
    parameter logic [5:0] STUCK_STATE    = 6'b010101,
    parameter real        LATCH_SIGMA_MV = 20.0,
    parameter real        BUFFER_TRIP_MV = 20.0,
    parameter real        RUNT_BAND_MV   = 20.0
) (
    input  logic       CLK,
    input  logic       TEST,
    input  real        VINP,
    input  real        VINN,
    input  real        VDD,
    output logic       DONE,
    output logic       RING_RST,
    output logic       PH0,
    output logic       PH3,
    output logic [5:0] Q,
    output logic       SIGN,
    output logic       TEST_Q,
    // own figures of each conversion, for the logic bench
    output int         count,
    output int         held_stage,
    output logic       held_rising,
    output real        held_fraction,
    output logic       held_caught,
    output logic       held_latched
);

  // parameter file
  string names[$];
  real   values[$];
  bit    loaded = 1'b0;

  real vdd_v, temp_c, vcm_v;
  real tp_mid_ns, tn_mid_ns, tp_gain_ns_v, tn_gain_ns_v, tp_vdd_ns_v, tn_vdd_ns_v;
  real period_ns, period_start_ns, period_settle_ns, period_vdd_ns_v, start_latency_ns, en_extension_ns, noise_mv;
  real ramp_start_ns, win_rise_ns, win_fall_ns, lat_ns, done_ns, ring_rst_ns, ring_release_ns, sample_ns;

  function automatic bit is_space(byte character);
    // tab, line feed, carriage return and space
    return character == 8'd9 || character == 8'd10 || character == 8'd13 || character == 8'd32;
  endfunction

  function automatic string trimmed(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  task automatic read_parameters(string path);
    int    file, number, equals;
    string line, name, word, extra;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      line = trimmed(line);
      if (line.len() == 0) continue;

      equals = -1;
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "=") equals = i;
      if (equals < 1) $fatal(1, "model parameters: %s line %0d is not 'name = value'", path, number);
      name = trimmed(line.substr(0, equals - 1));
      if ($sscanf(name, "%s%s", word, extra) != 1)
        $fatal(1, "model parameters: %s line %0d has no single name", path, number);
      if ($sscanf(line.substr(equals + 1, line.len() - 1), "%f%s", value, extra) != 1)
        $fatal(1, "model parameters: %s line %0d, value of %s is not a number", path, number, name);
      foreach (names[i])
        if (names[i] == name) $fatal(1, "model parameters: %s line %0d repeats %s", path, number, name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);
  endtask

  function automatic real required(string name);
    foreach (names[i]) if (names[i] == name) return values[i];
    $fatal(1, "model parameters: %s is missing", name);
    return 0.0;
  endfunction

  int seed = 1;

  initial begin
    string path;

    DONE = 1'b0;
    RING_RST = 1'b1;
    PH0 = 1'b0;
    PH3 = 1'b0;
    Q = '0;
    SIGN = 1'b0;
    TEST_Q = 1'b0;
    count = 0;
    held_stage = -1;
    held_rising = 1'b0;
    held_fraction = 0.0;
    held_caught = 1'b0;
    held_latched = 1'b0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=FILE");
    void'($value$plusargs("seed=%d", seed));
    read_parameters(path);

    vdd_v = required("vdd_v");
    temp_c = required("temp_c");
    vcm_v = required("vcm_v");
    tp_mid_ns = required("tp_mid_ns");
    tn_mid_ns = required("tn_mid_ns");
    tp_gain_ns_v = required("tp_gain_ns_v");
    tn_gain_ns_v = required("tn_gain_ns_v");
    tp_vdd_ns_v = required("tp_vdd_ns_v");
    tn_vdd_ns_v = required("tn_vdd_ns_v");
    period_ns = required("period_ns");
    period_vdd_ns_v = required("period_vdd_ns_v");
    period_start_ns = required("period_start_ns");
    period_settle_ns = required("period_settle_ns");
    start_latency_ns = required("start_latency_ns");
    en_extension_ns = required("en_extension_ns");
    noise_mv = required("noise_mv");
    ramp_start_ns = required("ramp_start_ns");
    win_rise_ns = required("win_rise_ns");
    win_fall_ns = required("win_fall_ns");
    lat_ns = required("lat_ns");
    done_ns = required("done_ns");
    ring_rst_ns = required("ring_rst_ns");
    ring_release_ns = required("ring_release_ns");
    sample_ns = required("sample_ns");

    // the conversion process runs its events in this order within one clock period
    if (!(ring_release_ns < ramp_start_ns && sample_ns < ramp_start_ns && win_rise_ns < win_fall_ns
          && ramp_start_ns < win_fall_ns
          && win_fall_ns < lat_ns && lat_ns < done_ns && done_ns < ring_rst_ns
          && ring_rst_ns < 100.0))
      $fatal(1, "model parameters: event times out of order in %s", path);
    if (period_ns <= 0.0 || period_start_ns <= 0.0 || period_settle_ns <= 0.0 || noise_mv < 0.0
        || start_latency_ns < 0.0 || en_extension_ns < 0.0)
      $fatal(1, "model parameters: period, noise, latency or extension out of range in %s", path);
    loaded = 1'b1;
  end

  // equations
  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real crossing(real mid_ns, real gain_ns_v, real vdd_ns_v, real input_v, real supply_v);
    return mid_ns + gain_ns_v * (input_v - vcm_v) + vdd_ns_v * (supply_v - vdd_v);
  endfunction

  // the ring starts at period_start_ns and settles to period_ns as the kick of its start on IRING
  // decays; VDD scales both
  function automatic real stage_delay(real running_ns);
    real period, scale;
    scale = 1.0 + period_vdd_ns_v * (VDD - vdd_v) / period_ns;
    period = scale * (period_ns - (period_ns - period_start_ns) * $exp(-running_ns / period_settle_ns));
    if (period <= 0.0) $fatal(1, "ring period %g ns at VDD %g V", period, VDD);
    return period / 12.0;
  endfunction

  // position 0 is the reset state; one wave holds PHk high for the six positions after it reaches
  // stage k, three waves hold it high for two of every four steps
  function automatic logic phase_level(int k, int position);
    int offset;
    if (position == 0) return k >= 6;
    if (THREE_WAVE) begin
      offset = ((position - k) % 4 + 4) % 4;
      return offset == 1 || offset == 2;
    end
    offset = ((position - k) % 12 + 12) % 12;
    return offset >= 1 && offset <= 6;
  endfunction

  task automatic wait_until(realtime at);
    if (at > $realtime) #(at - $realtime);
  endtask

  task automatic drive_buffer(int stage, logic value, real delay);
    if (stage == 0) PH0 <= #(delay) value;
    else PH3 <= #(delay) value;
  endtask

  // conversion
  realtime edge_time;
  bit      busy = 1'b0;

  // the conversion process waits through its own period, so an early edge is caught here
  always @(posedge CLK)
    if (busy && $realtime > edge_time) $fatal(1, "CLK rose before the conversion of %0t ended", edge_time);

  always @(posedge CLK) begin : conversion
    real        vinp_sampled, vinn_sampled, side_sigma, latch_offset;
    real        tp_time, tn_time, first, second, ramp_time, window_end, en_rise, en_fall;
    real        next, delay, level, trip, band;
    bit         running, rising, runt;
    int         steps, stage;
    logic [5:0] state;

    busy = 1'b1;
    edge_time = $realtime;
    TEST_Q = TEST;
    RING_RST <= #(ring_release_ns) 1'b0;

    // sample
    wait_until(edge_time + sample_ns);
    side_sigma = noise_mv * 1.0e-3 / $sqrt(2.0);
    vinp_sampled = VINP + side_sigma * normal();
    vinn_sampled = VINN + side_sigma * normal();
    latch_offset = LATCH_SIGMA_MV * 1.0e-3 * normal();

    // crossings, with VDD at the ramp start; a side that starts past its trip point fires at once
    wait_until(edge_time + ramp_start_ns);
    ramp_time = $realtime;
    tp_time = edge_time + crossing(tp_mid_ns, tp_gain_ns_v, tp_vdd_ns_v, vinp_sampled, VDD);
    tn_time = edge_time + crossing(tn_mid_ns, tn_gain_ns_v, tn_vdd_ns_v, vinn_sampled, VDD);
    if (tp_time < ramp_time) tp_time = ramp_time;
    if (tn_time < ramp_time) tn_time = ramp_time;

    // enable window
    window_end = edge_time + win_fall_ns;
    if (TEST_Q) begin
      running = 1'b1;
      en_rise = edge_time + win_rise_ns;
      en_fall = window_end + en_extension_ns;
    end else begin
      first = tp_time < tn_time ? tp_time : tn_time;
      second = tp_time < tn_time ? tn_time : tp_time;
      running = first < window_end;
      en_rise = first;
      en_fall = (second < window_end ? second : window_end) + en_extension_ns;
    end

    // ring
    steps = 0;
    next = 0.0;
    delay = stage_delay(0.0);
    if (running) begin
      wait_until(en_rise);
      if (!TEST_Q) SIGN = tn_time < tp_time;
      // PH0 and PH3 move at every third step of one wave and at every step of three, so the ring
      // wakes only for those steps and counts the quiet ones on the same stage delay
      next = en_rise + start_latency_ns;
      while (next < en_fall) begin
        wait_until(next);
        steps++;
        PH0 = phase_level(0, steps);
        PH3 = phase_level(3, steps);
        delay = stage_delay(next - en_rise);
        next += delay;
        for (int quiet = THREE_WAVE ? 0 : 2; quiet > 0 && next < en_fall; quiet--) begin
          steps++;
          delay = stage_delay(next - en_rise);
          next += delay;
        end
      end
      wait_until(en_fall);
    end

    // held edge: the stage in flight swings linearly from its old level to its new one over one
    // stage delay and stays where EN left it; a counter's buffer whose input rests within
    // RUNT_BAND_MV of its trip point passes a runt pulse, which the ripple counter takes as an edge
    held_stage = -1;
    held_rising = 1'b0;
    held_fraction = 0.0;
    held_caught = 1'b0;
    held_latched = 1'b0;
    level = 0.0;
    if (running && !THREE_WAVE) begin
      held_fraction = 1.0 - (next - en_fall) / delay;
      if (held_fraction < 0.0) held_fraction = 0.0;
      if (held_fraction > 1.0) held_fraction = 1.0;
      stage = steps % 6;
      rising = steps % 12 < 6;
      level = VDD * (rising ? held_fraction : 1.0 - held_fraction);
      held_stage = stage;
      held_rising = rising;

      if (stage == 0 || stage == 3) begin
        trip = VDD / 2.0 + BUFFER_TRIP_MV * 1.0e-3;
        band = RUNT_BAND_MV * 1.0e-3;
        runt = level > trip - band && level < trip + band;
        held_caught = rising ? level > trip - band : runt;
        if (runt) begin
          drive_buffer(stage, rising, 0.02);
          drive_buffer(stage, !rising, 0.07);
        end else if (rising == level > trip) drive_buffer(stage, rising, 0.02);
      end
    end

    // latches, each deciding PHk against PH(k+6)
    wait_until(edge_time + lat_ns);
    for (int k = 0; k < 6; k++) state[k] = phase_level(k, steps);
    if (held_stage >= 0) begin
      state[held_stage] = level > VDD / 2.0 + latch_offset;
      held_latched = state[held_stage] == held_rising;
    end
    count = THREE_WAVE ? 3 * steps : steps + held_latched;
    Q = STUCK ? STUCK_STATE : state;

    wait_until(edge_time + done_ns);
    DONE = 1'b1;
    DONE <= #50.0 1'b0;

    // ring reset, latches cleared
    wait_until(edge_time + ring_rst_ns);
    RING_RST = 1'b1;
    PH0 = 1'b0;
    PH3 = 1'b0;
    Q = '0;
    SIGN = 1'b0;
    busy = 1'b0;
  end

endmodule
