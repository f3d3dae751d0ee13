# Sign-off timing of the routed sequencer

# Load both Liberty corners and the routed design
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(WAKE_SDC)
read_spef $::env(RESULTS)/6_final.spef

# Print slack and design rule counts for each corner
foreach corner {slow fast} {
    puts "flow_report ${corner}_setup_ns [sta::worst_slack -corner $corner -max]"
    puts "flow_report ${corner}_hold_ns [sta::worst_slack -corner $corner -min]"
}
puts "flow_report max_slew [sta::max_slew_violation_count]"
puts "flow_report max_capacitance [sta::max_capacitance_violation_count]"

# List fanout violators in full, because the fanout count crashes this OpenSTA
puts "flow_report fanout_listing_begin"
report_check_types -max_fanout -violators -no_line_splits
puts "flow_report fanout_listing_end"

# Count antenna violations on the routed nets
puts "flow_report antenna_nets [check_antennas]"
