define_corners slow fast
read_liberty -corner slow $::env(CTRL_SLOW_LIB)
read_liberty -corner fast $::env(CTRL_FAST_LIB)
read_db $::env(CTRL_ODB)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

# parasitics from the flow's extraction
if {![file exists $::env(CTRL_SPEF)]} {
    puts "no $::env(CTRL_SPEF)"
    exit 1
}
read_spef $::env(CTRL_SPEF)

# every port and register must be constrained
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks

set antenna [check_antennas]
puts "antenna_violations = $antenna"

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max -corner slow]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min -corner fast]]"
