# After the clock tree: read the SDC again with the tree built (its port budgets then count from
# the registers' mean clock arrival), repair, and legalise (signoff help closing, Every kit).
set ::clock_tree_built 1
source $::env(LAWSAW_SDC)
repair_timing_helper
detailed_placement
