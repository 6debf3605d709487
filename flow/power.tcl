# DESIGN AT THE TYPICAL CORNER
read_liberty $::env(LIBERTY)
read_db $::env(DATABASE)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# ACTIVITY
# The tracking run's window from the rise of locked
read_vcd -scope tracking_tb/dut $::env(VCD)
report_activity_annotation -report_unannotated > $::env(REPORTS)/activity.rpt

# POWER AND CELLS
# report_cell_usage prints its table to the log alone.
report_power -digits 6 > $::env(REPORTS)/power.rpt
report_cell_usage
