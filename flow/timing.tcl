# ----------------------------------------------------------------------------
# timing.tcl : routed search logic timed at one Liberty corner
# ----------------------------------------------------------------------------
# Environment: BAMTIQ_LIBERTY, BAMTIQ_ROUTED, BAMTIQ_SDC, RCX_RULES. One
# corner is loaded a session, so no clock latency mixes two corners.

foreach library $::env(BAMTIQ_LIBERTY) {
    read_liberty $library
}
read_db $::env(BAMTIQ_ROUTED)

set ::clock_tree_built 1
source $::env(BAMTIQ_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# constraint check, then worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock -digits 4
report_checks -path_delay min -format full_clock -digits 4

puts "timed_endpoints = [llength [sta::endpoints]]"
puts "setup_slack = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack = [format %.4f [sta::worst_slack -min]]"
