set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
set ::flow_corner $::env(FLOW_CORNER)
read_sdc $::env(FLOW_SDC)

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
