current_design sulag_ctrl

# 1 MHz clock from the receiver's reference
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator outputs, en and rst_n come from the analog core; the controller samples
# them at its own edges, so a fifth of the period is given to each side.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max [expr {$period * 0.2}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {$period * 0.2}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
