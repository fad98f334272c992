# Trim register constraints

current_design trim_reg

# Create the 10 MHz clock from the tester
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Let the inputs change up to 5 ns after the falling edge, as the tester drives them
set_input_delay -max 5 -clock clk -clock_fall [get_ports {sdi latch rst_n}]
set_input_delay -min 0 -clock clk -clock_fall [get_ports {sdi latch rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {sdi latch rst_n}]

# Leave the outputs 80 ns after the rising edge, into 20 fF
set_output_delay 20 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
