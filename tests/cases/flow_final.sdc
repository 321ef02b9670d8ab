###############################################################################
# Created by write_sdc
###############################################################################
current_design decimator
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 15.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay [get_ports {d[0]}]
set_input_delay 3.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {d[0]}]
set_output_delay 3.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {dump}]
set_load -pin_load 0.0100 [get_ports {dump}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {d[0]}]
set_timing_derate -early 0.9400
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
