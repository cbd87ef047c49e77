# The SDC is read again with the tree built, so that the port delays count from the mean clock
# arrival, before the setup and hold repair that the CTS step was told to skip.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
