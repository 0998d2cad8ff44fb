set period 31.25
set io_budget [expr {0.3 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n tx_en}]
set_load 0.01 [all_outputs]

# rst_n is released by a register on clk, at least 1 ns after the edge, so recovery
# and removal are timed against clk
set_input_delay -clock clk -max $io_budget [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# tx_en is asynchronous and reaches the synchroniser alone, so its hold check is
# dropped and its wire is bounded instead of timed against the clock
set_input_delay -clock clk 0.0 [get_ports tx_en]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports tx_en]
set_false_path -hold -from [get_ports tx_en]

# the arm drivers take the enables without a clock
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# sign-off derate, so the flow repairs against it too
set_timing_derate -early 0.95
set_timing_derate -late 1.05
