current_design freq_counter

set clk_period 20.0
set ring_period 16.0

# clocks
# clk is the tester clock, held at 50 MHz for margin over the bench's 10 MHz. TEST_OUT is the
# ring over 16, and the ring reaches 1 GHz at most.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ring_div -period $ring_period [get_ports ring_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ring_div is the divided ring, free-running against the tester clock. Every crossing passes a
# two-flop synchroniser or carries data held stable under the toggle handshake.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ring_div]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {rst_n start window[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
