# Usage: openroad -exit final_sta.tcl, with FLOW_CORNER, FLOW_LIB, FLOW_ODB, FLOW_SPEF and
# FLOW_SDC set. The SDC is read with the tree built.
foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
    if {![info exists ::env($name)]} { error "final_sta.tcl: $name is not set" }
}
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
# A load set after the SPEF is timed wrongly until the SPEF is read again ('signoff help timing').
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "corner = $::env(FLOW_CORNER)"
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
