current_design amistep_loop

# CLOCK
# 20.48 MHz
set period 48.828125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# COMPARATOR
# CMP moves 0.4 ns (ff_cold) to 1.13 ns (ss_hot) after the rising edge that fires the comparator, and
# cmp_q takes it on the falling edge. The delays are taken from that edge with margin at both ends, so
# the half-period path into cmp_q is timed.
set_input_delay -clock clk -max 1.5 [get_ports cmp]
set_input_delay -clock clk -min 0.2 [get_ports cmp]

# SETTINGS AND RESET
set settings [get_ports {speed n_a[*] band[*] rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $settings
set_input_delay -clock clk -min 0 $settings

# CODE
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
