# One Liberty corner per session, so no latency or slew of the other corner
# leaks into the checks.
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_DATABASE)

# The SDC sets loads, so it is read before the SPEF.
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# REPORTS
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "worst_slack %s setup %.4f" $corner [worst_slack -max]]
puts [format "worst_slack %s hold %.4f" $corner [worst_slack -min]]
