# Routed trim search at the slow and fast corners

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set logs $::env(FLOW_LOGS)
set libraries "$::env(FLOW_PLATFORM)/lib"

# Load the routed block with both Liberty corners and its extracted parasitics
define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)

# Stop on unclocked registers, unconstrained ports or endpoints and loops
puts "flow: check_setup"
if {![check_setup -verbose]} { error "the constraints leave paths unchecked" }

# Count what the detailed router left; the last count of its log must agree with its report
set route_log [open $logs/5_2_route.log]
set routed [read $route_log]
close $route_log
if {![regexp {Complete detail routing} $routed]} { error "the detailed router did not finish" }
set counts [regexp -all -inline {Number of violations = (\d+)} $routed]
if {![llength $counts]} { error "no violation count in the detailed route log" }
set route_violations [lindex $counts end]
set report [open $reports/5_route_drc.rpt]
set reported [regexp -all {violation type:} [read $report]]
close $report
if {$reported != $route_violations} {
    error "the route log counts $route_violations violations and its report $reported"
}

# Add the antenna violations of the routed nets
set antennas [check_antennas]
puts "flow: $route_violations routing and $antennas antenna violations"

# Slack at each corner with the SDC's 5 % derate
set setup {}
set hold {}
foreach corner {slow fast} {
    set corner_setup [expr {1e9 * [sta::worst_slack_scene [sta::find_scene $corner] max]}]
    set corner_hold [expr {1e9 * [sta::worst_slack_scene [sta::find_scene $corner] min]}]
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner $corner_setup $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}

# Show the two crossings into the synchronisers
report_checks -from [get_pins hit_latch*/CLK] -to [get_pins {hit_sync[0]*/D}] -corner slow -digits 3
report_checks -from [get_ports hit] -to [get_pins {level_sync[0]*/D}] -corner slow -digits 3

puts "route_violations = [expr {$route_violations + $antennas}]"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
