# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# START and RST_N are launched on the rising edge by the logic outside.
set_input_delay {*}$outside -max 4.0 [get_ports {start rst_n}]
set_input_delay {*}$outside -min 0.2 [get_ports {start rst_n}]

# The comparator evaluates while CLK is low and decides within 5 ns of the falling edge.
set_input_delay {*}$outside -max 15.0 [get_ports cmp]
set_input_delay {*}$outside -min 10.0 [get_ports cmp]

# The DAC settles in 8 ns and must be done by the falling edge, so the code and its
# select lines are due 2 ns after the rising edge.
set_output_delay {*}$outside -max 18.0 [get_ports {code[*] fine[*] coarse[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] fine[*] coarse[*]}]

# DONE is read by the logic outside on the next rising edge.
set_output_delay {*}$outside -max 4.0 [get_ports done]
set_output_delay {*}$outside -min 0.0 [get_ports done]
