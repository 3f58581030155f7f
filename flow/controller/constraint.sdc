current_design controller

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs from the pins of the macro and from the core arrive a fifth of a period after clk. done is
# synchronised in two flops and the phase word and counts are frozen well before it rises, so this
# bound is tighter than their real timing.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5 % on every cell and wire delay: late paths slower, early paths faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
