set clk_period 100
set ring_period 0.9

# conversion clocks
create_clock -name CLK -period $clk_period [get_ports CLK]
# event times after the rising edge of CLK from clkgen_block at tt; only the rising edge of DONE
# clocks the logic
create_clock -name DONE -period $clk_period -waveform {53.07 103.07} [get_ports DONE]

# RING_RST clocks the flop that arms the first word on its falling edge, so it is a clock as well
create_clock -name RING_RST -period $clk_period -waveform {56.04 100.64} [get_ports RING_RST]

# ring phases, faster than the fastest ring
create_clock -name PH0 -period $ring_period [get_ports PH0]
create_clock -name PH3 -period $ring_period [get_ports PH3]

# ripple counters
# Stage k+1 toggles on the inverted output of stage k, so its clock is stage k's divided by 2.
# Each is created on the gate that drives the stage's clock pin, because the tree builder crashes
# on one at a register output. They are created only once the tree is built, because with them
# in place the tree builder also crashed after the flow's repair of clock inverters.
proc ring_stage_clocks {counter phase width} {
  set names {}
  set master $phase
  set source [get_pins -of_objects [get_cells "$counter.count\[0\]*"] -filter "lib_pin_name == CLK"]
  for {set k 1} {$k <= $width} {incr k} {
    if {$k < $width} {
      set flop [get_cells "$counter.count\[$k\]*"]
    } else {
      set flop [get_cells "$counter.overflow*"]
    }
    set clock_pin [get_pins -of_objects $flop -filter "lib_pin_name == CLK"]
    set driver [get_pins -of_objects [get_nets -of_objects $clock_pin] -filter "direction == output"]
    set name ${phase}_div[expr {1 << $k}]
    create_generated_clock -name $name -source $source -master_clock $master -divide_by 2 $driver
    lappend names $name
    set master $name
    set source $clock_pin
  }
  return $names
}

set ring_clocks {PH0 PH3}
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  lappend ring_clocks {*}[ring_stage_clocks counter_a PH0 7] {*}[ring_stage_clocks counter_b PH3 7]
}

# The ring stops about 51.4 ns after the rising edge of CLK, before DONE rises at 53.07 ns, so the
# counters are static when DONE captures them. RING_RST clears the counters and is released while
# the ring is held in its reset state. No other signal from the CLK side enters the ring domain.
set_clock_groups -name ring_apart -asynchronous -group {CLK DONE RING_RST} -group $ring_clocks

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the latches settle about 0.5 ns after LAT (51.98 ns), so 0.57 ns before DONE, and RING_RST clears
# them 2.97 ns after DONE
set capture_inputs [get_ports {Q[*] SIGN TEST_Q}]
set_input_delay -clock DONE -max 99.43 $capture_inputs
set_input_delay -clock DONE -min 2.97 $capture_inputs

set_input_delay -clock CLK -max 10.0 [get_ports RST_N]
set_input_delay -clock CLK -min 0.5 [get_ports RST_N]

# A release of RST_N close to the falling edge of RING_RST only delays the first nonzero word by
# one conversion, because the arming flop then sets at the next falling edge.
set_false_path -from [get_ports RST_N] -to [get_pins -of_objects [get_cells armed*] -filter "lib_pin_name == RESET_B"]

set_output_delay -clock CLK -max 10.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# library spread
set_timing_derate -early 0.95
set_timing_derate -late 1.05
