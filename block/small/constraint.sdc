# rk_small: one 20 MHz clock, as rk_aon (block/constraint.sdc).
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_input_delay  [expr $clk_period * 0.3] -clock clk [get_ports {en load d[*]}]
set_input_delay  0 -clock clk [get_ports rst_n]
set_output_delay [expr $clk_period * 0.3] -clock clk [get_ports {q[*] full}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell rk_buf_2 -pin Y [all_inputs]
