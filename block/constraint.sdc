# rk_aon: one 20 MHz clock.  The bus is synchronous to clk; the event inputs
# (ev_stb, ev_code) are asynchronous (caught by a latch and a synchroniser).
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set bus_in [get_ports {sel we addr[*] wdata[*]}]
set_input_delay  [expr $clk_period * 0.3] -clock clk $bus_in
set_input_delay  0 -clock clk [get_ports rst_n]
set_output_delay [expr $clk_period * 0.3] -clock clk [get_ports {ready rdata[*] rvalid rpar irq_n wake_n}]
set_false_path -from [get_ports {ev_stb ev_code[*]}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell rk_buf_2 -pin Y [all_inputs]
