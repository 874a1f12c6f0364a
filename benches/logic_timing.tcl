# ==============================================================================
# logic_timing.tcl    worst slacks of the routed logic at one corner
# ==============================================================================

read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design threshold_search

# The SDC propagates the clocks once the tree is built.
set ::clock_tree_built 1
read_sdc  $::env(LOGIC_SDC)
read_spef $::env(LOGIC_SPEF)

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay min -digits 3
report_checks -path_delay max -digits 3
