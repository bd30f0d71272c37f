set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set derate $::env(FLOW_DERATE_PCT)

# One corner's Liberty alone, so that no latency mixes the corners
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# DERATE
unset_timing_derate
set_timing_derate -early [expr {1.0 - $derate / 100.0}]
set_timing_derate -late [expr {1.0 + $derate / 100.0}]

# The timer's own copy of the constraints shows the derate that was applied
write_sdc -no_timestamp $::env(FLOW_TIMED_SDC)

# SLACK
# An unclocked register, an input without a delay or a loop would leave paths out of the worst slack
if {![check_setup -verbose]} {
    error "check_setup found paths that are not timed"
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "corner = $corner"
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
