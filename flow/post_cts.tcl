# ============================================================================
# post_cts.tcl   port budgets against the built tree, then repair
# ============================================================================

# The port budgets count from the clock arrival at the flops, which exists
# only now. ORFS has unset SDC_FILE by this stage, so config.mk passes the
# path as CDSADC_SDC.
set ::clock_tree_built 1
source $::env(CDSADC_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
