# one liberty corner on the routed database, with the routed parasitics
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)
report_parasitic_annotation

# 5% derate on cells and nets, whatever the sdc holds
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

file delete -force $::env(CTRL_REPORT)
report_worst_slack -max -digits 4 >> $::env(CTRL_REPORT)
report_worst_slack -min -digits 4 >> $::env(CTRL_REPORT)

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
