create_clock -name clk -period 4000 [get_ports clk]

# after the tree is built, post_cts.tcl sets clock_tree_built and reads this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set inputs [get_ports {rst_n sleep gain_sel cmp arm_crest arm_trough}]
set outputs [get_ports {sign mag[*] half cal ready disarm}]

# every input comes through a kit buf_2 (sky130_fd_sc_hd__buf_2) from the analog side, and clk
# is given the same edges. Into 15 fF, buf_2 takes up to 2.5 ns at the slow corner (a 5 ns edge at
# its input, the end of its table) and 0.05 ns at the fast one, and its edge is 0.25 ns and 0.02 ns.
set_input_transition -max 0.25 [concat [get_ports clk] $inputs]
set_input_transition -min 0.02 [concat [get_ports clk] $inputs]

# the inputs are asynchronous to clk and land on two-stage synchronisers, and rst_n on the
# asynchronous resets. They are timed from the edge at the clk port, so hold at the first stage
# bears the whole tree latency and the flow pads these paths with delay cells.
set_input_delay -clock clk -max 3.0 $inputs
set_input_delay -clock clk -min 0.05 $inputs

# every output drives a kit buf_2 input (1.9 fF) and about 100 um of wire (10 fF).
# The analog side does not sample them, so only the period bounds the paths to them.
set_load 0.012 $outputs
set_output_delay -clock clk -max 0 $outputs
set_output_delay -clock clk -min 0 $outputs
