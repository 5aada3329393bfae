current_design osc_counter

# CLOCKS
create_clock -name clk -period 50 [get_ports clk]

# The top trim code takes the cutoff to about 94 MHz at the fast-transistor crossing ss_low (trim
# bench, CI run of 729cd15), and the test-mode oscillation runs at 0.75 to 0.78 of the cutoff, so
# near 75 MHz at most. A 5 ns period leaves a margin of over two on that, and is above the
# counter's own saturation at 127.5 MHz.
create_clock -name osc -period 5 [get_ports osc]

# clear and gate cross into osc through two-flop synchronisers and come back the same way, and
# osc_count is captured only after the closed gate has been echoed, when it has been still for two
# clk periods. No path between the clocks is therefore timed.
set_clock_groups -asynchronous -group clk -group osc

# PORTS
set_input_delay 10 -clock clk [get_ports {start rst_n}]
set_output_delay 10 -clock clk [get_ports {count[*] done}]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
