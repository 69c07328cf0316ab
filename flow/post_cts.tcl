source $::env(THERM_ROOT)/flow/padding.tcl

set ::clock_tree_built 1
read_sdc $::env(THERM_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(THERM_ROOT)/flow/clock_gate.tcl
detailed_placement
check_placement -verbose
