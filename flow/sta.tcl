# sign-off timing of the routed tamps_seq at one corner: CORNER, LIB, ODB, SDC and SPEF from the environment
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
puts "setup_ns = [format %.3f $setup]"
puts "hold_ns = [format %.3f $hold]"
puts "slack_$::env(CORNER)_ns = [format %.3f [expr {min($setup, $hold)}]]"
