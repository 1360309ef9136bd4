set ::clock_tree_built 1
read_sdc $::env(ENKJIT_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
