# Routed timing at one corner

# Load the routed design with this corner's Liberty alone
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Extract the corner's parasitics and annotate them
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Report
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -violators
with_output_to_variable setup_problems { check_setup -verbose }
puts -nonewline $setup_problems
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Figures for the flow script
puts "timing_figure setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "timing_figure hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "timing_figure endpoints [llength [sta::endpoints]]"
puts "timing_figure setup_problems [regexp -all -line {^Warning} $setup_problems]"
