# midlos_seq constraints
current_design midlos_seq

# Clock at 20 MHz
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Decision from the slicer
# sd follows the rising edge by 8 ns at the slow corner, and the sequencer samples it on the
# falling edge.
set_input_delay -clock clk -max 8.0 [get_ports sd]
set_input_delay -clock clk -min 0.5 [get_ports sd]

# Static and asynchronous inputs
set static_inputs [get_ports {code_pin[*] test en rdy}]
set_input_delay -clock clk -max 5.0 $static_inputs
set_input_delay -clock clk -min 0.0 $static_inputs

# en, rdy and test only assert the reset at once, and its release is synchronised, so hold is
# not checked from them
set_false_path -hold -from [get_ports {test en rdy}]

# Code valid 10 ns after the rising edge, which leaves the tap line most of the cycle
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
