# Trim search constraints

source /opt/signoff/sdc.tcl

# Clock the search at 1 MHz
set clk_period 1000

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports like the pad ring and the divider's level shifters
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Budget the ports for a slow tester and the comparator's latch
# The inputs settle within 300 ns of the clock edge and whatever reads the outputs needs them
# 300 ns before the next one. Either may change right at the edge. Once the tree is built, the
# budgets count from the registers' mean clock arrival.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
