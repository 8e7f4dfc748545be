current_design chatrim_trim

# 50 MHz stress clock, a thousand times the 50 kHz tester clock, so that the slack is a real figure
create_clock -name clk -period 20.0 [get_ports clk]

# boundary
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# det settles after a code change launched on the clock edge, start and rst_n come from the tester on that edge,
# and fuse_code is static. Each gets 30 % of the period outside the block and may change right at the edge.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 6.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# the trim switches and the tester get 20 % of the period, with no hold of their own
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
