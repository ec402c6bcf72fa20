current_design zapkhn_seq

# clock
create_clock -name CLK -period 20 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# read again after clock tree synthesis, when the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Half the period is left outside for the wiring, the level shifters and the
# logic that samples READY.
set_output_delay -clock CLK -max 10 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# EN, RST_N and the readbacks have no timing relation to CLK. The readbacks
# reach only the first flop of a two-flop synchroniser. EN and RST_N, through
# clear_n, reach the clear of the wake synchroniser, which hands the release
# on to run_n at a clock edge, and RST_N also clears the readback
# synchronisers, whose ENABLE pair resets high so that only a low sampled
# after reset counts. They get no input delay, a one-period bound on their
# wiring and no hold or removal check.
set asynchronous_inputs [get_ports {EN RST_N ENABLE_RB HOLD_RB}]
set_max_delay 20 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
