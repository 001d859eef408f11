# Routed smidge8t_ctrl at one corner, with only that corner's Liberty loaded

set corner $::env(FLOW_CORNER)
set results $::env(RESULTS_DIR)

foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::flow_corner $corner
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
