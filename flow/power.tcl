# power at typical, from the routed design and a running converter's port activity
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(TYPICAL_LIB)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope sequencer_tb/dut $::env(ACTIVITY_VCD)
report_power -digits 4 > $::env(REPORTS_DIR)/6_power_typical.rpt
report_activity_annotation > $::env(REPORTS_DIR)/6_activity.rpt
report_design_area > $::env(REPORTS_DIR)/6_area.rpt
