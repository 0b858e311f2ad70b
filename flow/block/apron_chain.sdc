# Timing constraints of the APRON routed block apron_chain.
# Written as source; every value equals spec/apron.toml [block.sdc] and
# [block.derate] (tests/test_60_block.py and flow/block/block.py compare
# them). Units are the Liberty's: ns and pF.

# The clock on the port clk: it reaches the flip-flops' CLK pins through the
# clock tree (flow/block/cts.tcl) and the latches' enable pins G through an
# apron_inv_1 (see tests/cases/block/apron_chain.v) and its clock tree.
# Propagated: the clock's arrival at each pin includes the driving cell's
# transition, the clock tree's buffers and the wires.
create_clock -name clk -period 20.0 [get_ports clk]
set_propagated_clock [all_clocks]

# The data ports are timed against the same clock, the flip-flops' reset
# port rst_n among them: no set_false_path on it, since the reset is
# released in step with the clock, and OpenSTA checks recovery and removal
# at every RESET_B (spec block.sdc.reset_port).
set_input_delay 2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]

set_driving_cell -lib_cell apron_buf_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

set_max_transition 2.0 [current_design]
set_max_capacitance 0.2 [current_design]

# On-chip variation: early (min) paths 0.95, late (max) paths 1.05, on
# cell and net delays of data and clock paths.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
