# Input and output budgets count from the built tree's mean arrival, so the SDC is read again before repair
set ::clock_tree_built 1
read_sdc $::env(SIRDLL_SDC)
repair_timing_helper
detailed_placement
