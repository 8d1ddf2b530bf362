# rk_aon: one 20 MHz clock.  The bus is synchronous to clk; the event inputs
# (ev_stb, ev_code) are asynchronous (caught by a latch and a synchroniser); the
# reset is asserted asynchronously and its release is timed against clk.
# Every value here is the sign-off spec's ([block.rk_aon.sdc], [limits], [derates]
# of tests/fixtures/spec/signoff.toml); rukeep.sta_setup reads this file and each
# corner's STA script and names any difference (tests/test_sta_setup.py).
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set bus_in [get_ports {sel we addr[*] wdata[*]}]
set_input_delay  [expr $clk_period * 0.3] -clock clk $bus_in
set_input_delay  0 -clock clk [get_ports rst_n]
set_output_delay [expr $clk_period * 0.3] -clock clk [get_ports {ready rdata[*] rvalid rpar irq_n wake_n}]
set_false_path -from [get_ports {ev_stb ev_code[*]}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell rk_buf_2 -pin Y [all_inputs]
# design rules
set_max_transition 3.2 [current_design]
set_max_fanout 16 [current_design]
# on-chip variation: cell and net delays, every corner
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
