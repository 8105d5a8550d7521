###############################################################################
# Created by write_sdc
###############################################################################
current_design ld_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 33.3330 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 6.6666 -clock [get_clocks {clk}] -max -add_delay [get_ports {mode}]
set_output_delay 6.6666 -clock [get_clocks {clk}] -max -add_delay [get_ports {pass}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
