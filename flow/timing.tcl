# One corner of the routed sequencer, in a session of its own
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

check_setup -verbose
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] +
                      [sta::max_fanout_violation_count]}]
set figures [open $::env(TIMING_FIGURES) w]
puts $figures "corner $::env(TIMING_CORNER) [file tail $::env(TIMING_LIB)]"
puts $figures "setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $figures "hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts $figures "electrical $electrical"
close $figures
