# Port budgets count from the built tree: time again with the tree's latencies, then repair
set ::clock_tree_built 1
read_sdc $::env(HF_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
