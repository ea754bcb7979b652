# tm_decode has no clock, so a virtual clock times its static pins
current_design tm_decode

set clk_period 10.0
create_clock -name vclk -period $clk_period

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_input_delay -clock vclk -max 2.0 [all_inputs]
set_input_delay -clock vclk -min 0.0 [all_inputs]
set_output_delay -clock vclk -max 2.0 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
