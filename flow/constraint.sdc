# Wake-up sequencer constraints

current_design wake_sequencer

# 40 MHz clock, 200 ps edges
create_clock -name clk -period 25.0 [get_ports clk]
set_input_transition 0.2 [all_inputs]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Treat pd as asynchronous. It clears every flop at once, and only the first synchroniser flop sees its release
# with its data input high, because every other flop holds its state until the synchroniser output rises.
set_false_path -from [get_ports pd]

# Outputs drive the filter bypass and a flag
set_load 0.02 [all_outputs]
set_output_delay 5.0 -clock clk [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
