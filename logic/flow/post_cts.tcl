# the stock flow drops SDC_FILE before this step, so the path comes as SAR_CAL_SDC
set ::clock_tree_built 1
read_sdc $::env(SAR_CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
