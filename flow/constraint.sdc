# Calibration logic constraints

# Define the 200 kHz clock
create_clock -name clk -period 5000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Time the tree as built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Load the outputs
# 20 fF covers one level_up input (its lv inverter and hv pull-down gate) and
# the wire to it.
set_load 0.02 [all_outputs]

# Give a fifth of the period to the outside
# rst_n, cal_start, line_start and gain_low are asynchronous and enter
# two-flop synchronisers, and cmp changes only after the cmp_clk edge a cycle
# before it is sampled, so these delays only keep the paths timed.
set inputs [get_ports {rst_n cal_start line_start gain_low cmp}]
set_input_delay -clock clk -max 1000 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 1000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
