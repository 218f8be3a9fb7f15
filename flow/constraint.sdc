current_design vco_sequencer

# CLK32 after the clock gate
create_clock -name clk32 -period 31.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk32]

# rst is PD after the reset delay, asynchronous to the clock. Only the first
# synchronising flop can capture its release, and the second one resolves it.
set_false_path -from [get_ports rst]

# outputs go to analog enables, a fifth of a period is ample
set_output_delay 6.25 -clock clk32 [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
