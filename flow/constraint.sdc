# rrbuf_trim constraints

current_design rrbuf_trim

# Clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# Tester pins
set io_delay [expr {0.2 * $clk_period}]
set data_inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.05 [all_outputs]

# Asynchronous inputs
# rst_n, test, tsel and cmp change with no relation to clk, and each enters a two-flop synchroniser, so no path
# from them into a register is timed. The raw test pin's combinational path to code keeps its input and output
# budget, and trim_in into the register that holds the unsearched halves keeps its input budget.
set_false_path -from [get_ports {rst_n test tsel[*] cmp}] -to [all_registers]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
