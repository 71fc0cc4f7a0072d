# ANCREL sequencer constraints

current_design ancrel_seq

# clock at 10 MHz
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets
set output_budget [expr {0.2 * $clk_period}]
set async_budget 10.0

# asynchronous inputs
set async_inputs [get_ports {rst_n vddh_ok cmp}]
set reset_inputs [get_ports {rst_n vddh_ok}]
# cmp is resynchronised by two flops, and the reset inputs clear rst_sync and gate pgood at once,
# so no clock edge captures them: they keep only a bound that holds their wires short, and no hold check.
# Their input delay on clk only starts the paths; the bound replaces the clock's setup check.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency $async_budget -from $async_inputs -to [all_registers]
set_false_path -hold -from $async_inputs
# A bound to an output loses the output delay, so it is added back here.
set_max_delay [expr {$async_budget + $output_budget}] -from $reset_inputs -to [get_ports pgood]

# outputs to the macro's level shifters
set_output_delay -clock clk -max $output_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
