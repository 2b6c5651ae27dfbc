# One corner per session, so that no corner's latency leaks into another's.
read_liberty $::env(SIGIL_LIBERTY)
read_db $::env(SIGIL_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SIGIL_SDC)
read_spef $::env(SIGIL_RESULTS)/6_final.spef

# UNCONSTRAINED ENDPOINTS
check_setup -verbose

# REPORTS
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3

# FIGURES
puts "corner_setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "corner_hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "corner_antenna_nets = [check_antennas]"
