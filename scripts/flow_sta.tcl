# Routed controller at one corner, for scripts/flow.tcl

read_liberty $::env(WTA8_LIB)
read_db $::env(WTA8_RESULTS)/6_final.odb
read_spef $::env(WTA8_RESULTS)/6_final.spef

# The port budgets count from the built tree. Loads that the constraints set after the parasitics are only
# timed right once the parasitics are read again.
set ::clock_tree_built 1
source $::env(WTA8_SDC)
read_spef $::env(WTA8_RESULTS)/6_final.spef

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose

# Worst paths
report_checks -path_delay max -group_path_count 3 -format end -digits 4
report_checks -path_delay min -group_path_count 3 -format end -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# Clear of the decision copy
set clears [all_registers -clock decided -async_pins]
report_checks -to $clears -path_delay max -digits 4
report_checks -to $clears -path_delay min -digits 4

# Size and power
report_design_area
report_cell_usage
report_power
