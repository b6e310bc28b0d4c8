# Routed decimator slack at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# keep the worst paths beside the figures
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(REPORT_PREFIX)_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $::env(REPORT_PREFIX)_hold.rpt
check_setup -verbose > $::env(REPORT_PREFIX)_check_setup.rpt

# print the worst slack, in ns
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
