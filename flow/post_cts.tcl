# The clocks of the ripple counters exist only on the built tree, so the constraints are read
# again here and timing is repaired with them.
set ::clock_tree_built 1
source $::env(ADC_LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
