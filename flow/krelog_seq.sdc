# krelog sequencer constraints

set period 100.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Clocked inputs
# START comes from the host on this clock. Q settles a few ns after the rising edge.
set_input_delay -max 20.0 -clock clk [get_ports START]
set_input_delay -min 0.0 -clock clk [get_ports START]
set_input_delay -max 10.0 -clock clk [get_ports Q]
set_input_delay -min 1.0 -clock clk [get_ports Q]

# Asynchronous power-down and reset
# Both enter through the synchroniser or the asynchronous clears, so they keep a
# bound and lose the hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {PD RST_N}]
set_false_path -hold -from [get_ports {PD RST_N}]

# Live steering
# DP and DN carry no clock because the latch times them, and the outputs they
# steer get no external delay, so that 1.5 ns bounds the logic alone without
# clock uncertainty.
set live_outputs [get_ports {FINA FINB COPYA COPYB RSTA RSTB BF* ATA* ATB*}]
set_max_delay 1.5 -from [get_ports {DP DN}] -to $live_outputs

# Registered outputs
# The switch drivers sit next to the block and clock nothing.
set registered_outputs [get_ports {CODE* DONE READY SMP LOAD AZ OS FINV LEN}]
set_output_delay 0.0 -clock clk $registered_outputs
