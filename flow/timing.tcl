# DESIGN AT ONE CORNER
read_liberty $::env(LIBERTY)
read_db $::env(DATABASE)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# CONSTRAINTS AS LOADED
write_sdc -no_timestamp -digits 4 $::env(REPORTS)/constraints.sdc

# SLACK
report_worst_slack -max -digits 4 > $::env(REPORTS)/slack.rpt
report_worst_slack -min -digits 4 >> $::env(REPORTS)/slack.rpt
report_checks -path_delay max -digits 3 > $::env(REPORTS)/setup_path.rpt
report_checks -path_delay min -digits 3 > $::env(REPORTS)/hold_path.rpt
