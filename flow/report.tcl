# worst slack of the routed fs_sar with one Liberty corner loaded
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -unconstrained -to [all_outputs] -digits 4
