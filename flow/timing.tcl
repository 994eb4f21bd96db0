# one library corner per session; the routed design and its parasitics come from the flow
foreach name {FLOW_RESULTS CORNER_LIB SDC} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# unclocked registers, unconstrained endpoints, loops and the like
if { ![check_setup -verbose] } {
  error "the constraints leave part of the design untimed"
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
