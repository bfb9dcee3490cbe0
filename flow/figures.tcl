source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# DESIGN
report_design_area
report_cell_usage

# WORST PATHS
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
report_check_types -violators

# ROUTER VIOLATIONS
package require json
set metrics [open $::env(LOG_DIR)/5_2_route.json]
set violations [dict get [json::json2dict [read $metrics]] detailedroute__route__drc_errors]
close $metrics
if {![string is integer -strict $violations]} {
    error "unreadable router violation count: $violations"
}

# SLACK
# OpenSTA returns seconds here whatever the Liberty time unit is.
proc worst_ns {side} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1.0} {
        error "no constrained $side path"
    }
    return [format %.3f [expr {$slack * 1e9}]]
}
set setup [worst_ns max]
set hold [worst_ns min]

puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
