# Trim logic at the tester's clock, pins reached through the pad ring
current_design ldo_trim_ctrl

set period 1000.0

create_clock -name clk -period $period [get_ports clk]

# tester clock jitter
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Tester and pad ring. The tester places its drive edges within 10 ns of the clock edge and the input pad, board
# and cable add 2 to 10 ns, so inputs settle 2 to 20 ns after the clock at the die. Outputs cross the output pad
# and board in up to 15 ns and the tester strobes 5 ns before the next edge, and a strobe never comes before the
# clock edge itself. The reset takes the input budget too, so its release is held to recovery and removal checks.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 2.0 $inputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# pad-side drive, and 20 fF of load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
