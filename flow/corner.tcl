# Timing of the routed trim logic at one corner

# The run script sets the layout, Liberty, constraints, parasitics and report folder.
set reports $::env(TRIM_REPORTS)

# Design at this corner alone
read_db $::env(TRIM_ODB)
read_liberty $::env(TRIM_LIBERTY)
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TRIM_SPEF)

# Derates of 5 %, whatever the constraints hold
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Paths left unconstrained
check_setup -verbose > $reports/check_setup.rpt

# Worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

# Worst slacks
report_worst_slack -max -digits 4 > $reports/worst_setup.rpt
report_worst_slack -min -digits 4 > $reports/worst_hold.rpt

# Clock period as the constraints set it
set out [open $reports/period.rpt w]
puts $out "period [get_property [get_clocks clk] period]"
close $out
