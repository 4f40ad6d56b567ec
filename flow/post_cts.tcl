# ==============================================================================
# post_cts.tcl               Timing repair on the built tree
# ==============================================================================
# The port budgets move to the tree's mean arrival once it exists (SDC_FILE is unset here).
set ::clock_tree_built 1
read_sdc $::env(VCO_CTRL_SDC)
estimate_parasitics -placement                 ;# again, after the SDC's loads
repair_timing_helper
detailed_placement
check_placement -verbose
