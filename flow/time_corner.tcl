# Routed timing at one corner

set corner $::env(HYARIN_CORNER)
set results $::env(HYARIN_RESULTS)
puts "time_corner: $corner corner, libraries $::env(HYARIN_LIBS)"

# Load the routed design on this corner's libraries alone
foreach library $::env(HYARIN_LIBS) {
    read_liberty $library
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(HYARIN_SDC)
set_propagated_clock [all_clocks]

# Set the 5 % derate here as well, so that the judgement never rests on the SDC alone
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the unit, the worst slacks and their paths
report_units
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2

# Show that the release window and the clock gate's latch are timed
foreach port {div_rst pfd_rst} {
    report_checks -to [get_ports $port] -path_delay min_max -format full_clock_expanded -digits 2
}
report_checks -to [get_pins {cmp_gate.enable_latched*/D}] -path_delay min_max -digits 2
check_setup -verbose
