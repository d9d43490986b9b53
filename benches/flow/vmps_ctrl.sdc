source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DRIVERS AND LOADS
set inputs [get_ports {rst_n cal_start phase_state[*] backoff cmp_out cmp_valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 $inputs
# each control line drives one kit inverter on the analog side across about 100 um of wire
set_load 0.02 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival clk]
set receiver [get_ports {rst_n cal_start phase_state[*] backoff}]
# the receiver drives these from its own clk registers, rst_n released the same way
set_input_delay {*}$outside -max 5.0 $receiver
set_input_delay {*}$outside -min 0.5 $receiver
# cmp_out and cmp_valid move only after cmp_clk rises, a clock-to-output delay and a
# comparator decision after an edge, and they have settled 10 ns after that edge.
set_input_delay {*}$outside -max 10.0 [get_ports {cmp_out cmp_valid}]
set_input_delay {*}$outside -min 1.0 [get_ports {cmp_out cmp_valid}]
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
