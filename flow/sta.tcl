# Time the routed sequencer at one library

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# Report what was read
puts "library: $::env(SEQ_LIB)"
report_units
report_parasitic_annotation
check_setup -verbose

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
