# sumwell_seq: CLK at 25 MHz (40 ns), 5 % derate early and late on cells and nets.
current_design sumwell_seq
create_clock -name clk -period 40.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# EN is asynchronous (two-flop synchroniser); RST_N is an asynchronous reset: both are
# given a budget of 20 % of the period, as a processor's logic driving them would be.
set_input_delay 8.0 -clock clk [get_ports {en rst_n}]
set_output_delay 8.0 -clock clk [get_ports {bias_en rel ready}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {en rst_n}]
