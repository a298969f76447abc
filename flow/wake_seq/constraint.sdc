current_design wake_seq

# 1 MHz from the testbench
create_clock -name clk -period 1000 [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Outputs drive the gates of the analog switches and their wiring
set_load 0.02 [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

# pd is asynchronous to clk and reaches the resets and the clock gate. Only
# sync[0] samples a changing D when it falls, so no hold check applies, and
# the max delay only keeps its wiring short.
set_input_delay 0 -clock clk [get_ports pd]
set_max_delay 10 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
