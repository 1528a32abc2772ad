# 10 MHz, because the codes are written once after power-up over the chip's configuration bus and then stay static
create_clock -name clk -period 100 [get_ports clk]

# host interface
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs

# trim pins of the analog block
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
