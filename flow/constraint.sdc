current_design ld_seq

# CLOCK
# The pins table gives clk as 10 to 30 MHz, so the fastest sets the period.
set clk_period 33.333
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# The comparators end in an inverter about the size of inv_1.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk mode test}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {low_ok high_ok}]
# An sg13g2_buf_2 input is 2.5 fF slow and 2.8 fF fast, and 2 fF is added for its wire.
set_load 0.005 [all_outputs]

# INPUTS
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {mode test low_ok high_ok}]
set_input_delay -clock clk -min 0 [get_ports {mode test low_ok high_ok}]

# test releases the synchroniser's clear and the window flags change at any time against clk. Two flops resolve
# each, so these inputs keep the setup bound above and have no hold or removal check.
set_false_path -hold -from [get_ports {test low_ok high_ok}]

# OUTPUTS
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
