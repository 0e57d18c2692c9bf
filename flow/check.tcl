# ==============================================================================
# check.tcl  lt_ctrl slack with a 5 % derate
# ==============================================================================
# Run as: openroad -exit flow/check.tcl with RESULTS, LIB and CORNER set.

read_db      $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_spef    $::env(RESULTS)/6_final.spef
read_sdc     $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

puts "slack $::env(CORNER) setup [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "slack $::env(CORNER) hold [sta::format_time [sta::worst_slack_cmd min] 3]"
