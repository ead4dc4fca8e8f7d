# Repair against the built tree

# Source the SDC again now that the tree exists, so that the port budgets count
# from the registers' mean clock arrival rather than from the clock port.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
