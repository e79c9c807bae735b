# KRIQ control logic constraints

current_design kriq_ctrl

# clock at the top of the pin's range, 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# macro pins, driven by kit buffers and loaded by the analog blocks' buffers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs
# The analog blocks take the outputs without a clock, so a fifth of the
# period is left for the wiring and buffers beyond the block.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous inputs
set async_inputs [get_ports {CMP EN RST_N}]
set_input_delay 0.0 -clock clk $async_inputs

# CMP comes from the comparator and enters the two-flop synchroniser cmp_meta,
# cmp_sync. RST_N and EN together form the asynchronous clear of every
# register and gate the outputs at once. The clear's release is taken up by
# the synchroniser en_meta, en_sync, which holds every other register for two
# edges, so it only has to reach every register within half a period. Each
# path from these pins keeps that bound on its delay, and has no hold or
# removal check because the pins change at any time against CLK.
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from $async_inputs
set_false_path -hold -from $async_inputs
