# The port budgets count from the built tree, so the constraints are read again before
# repair, and the parasitics estimated again so that the SDC's loads take effect.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
