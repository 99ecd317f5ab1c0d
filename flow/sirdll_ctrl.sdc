# CLOCK
# 10 ns against clk_div's 13.3 ns at the highest reference (600 MHz / 8), a margin of a quarter period
create_clock -name clk_div -period 10 [get_ports clk_div]
set_clock_uncertainty -setup 0.2 [get_clocks clk_div]
set_clock_uncertainty -hold 0.05 [get_clocks clk_div]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# wincmp, lksamp, the reset and the register port all launch on clk_div, and the outputs are
# read on clk_div or drive kit buffers into the analog blocks.
set clocked_inputs [get_ports {rst_n mhi mcen mlo v1hi v1lo v2hi v2lo early late rng reg_addr[*] reg_wdata[*] reg_we}]
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_div]
set_input_delay {*}$outside -max 3.0 $clocked_inputs
set_input_delay {*}$outside -min 0.2 $clocked_inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# CLOCK MISS
# clkmon's miss clears the core while clk_div is stopped and is released through the reset
# synchroniser, so it keeps only a bound on its path and no hold check. The input delay
# anchors the bound, which ignores clock latency.
set_input_delay 0 -clock clk_div [get_ports miss]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports miss]
set_false_path -hold -from [get_ports miss]
