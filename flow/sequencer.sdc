current_design sequencer

set period 31.25
set io_delay [expr {0.2 * $period}]

# bench clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ports
# en is asynchronous and is synchronised inside, but it also feeds the gate
# latch and the clear, so it is given the budget of a synchronous input to
# time the latch, recovery and removal paths.
set_input_delay $io_delay -clock clk [get_ports en]

# rst_n also holds the gate latch open, and OpenSTA times that and gate as a
# clock gate, which asks for rst_n to move only while clk is low. It is taken
# as launched from the falling clk edge, which meets that check and leaves
# more than a quarter period for recovery at the flops.
set_input_delay $io_delay -clock clk -clock_fall [get_ports rst_n]
set_input_transition 0.2 [get_ports {en rst_n}]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
