# ---------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then repair
# ---------------------------------------------------------------------------

# SDC_FILE is no longer set at this step, so the path comes in TRIM_SAR_SDC.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
