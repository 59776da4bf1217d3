# Sequencer constraints

set period 2500.0
set clock_port [get_ports clk]

# Clock, 400 kHz from the bench
create_clock -name clk -period $period $clock_port
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5% at each corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load of the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# The requests, zc and both reset inputs are asynchronous to clk, so they are
# given no input delay. Each reaches only the first stage of its synchroniser
# (the reset inputs only the asynchronous clear of the reset synchroniser), so
# a bound of one tenth of the period keeps the wire short, and hold is left
# out because a hold miss at that stage is the metastability that the second
# stage absorbs.
set asynchronous_inputs [get_ports {rst_n supply_ready en mute_req zc}]
set_max_delay -ignore_clock_latency -from $asynchronous_inputs [expr {$period * 0.1}]
set_false_path -hold -from $asynchronous_inputs

# Outputs drive the level shifters, budgeted a fifth of the period
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]
