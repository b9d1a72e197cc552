# Sparo sequencer constraints

source /opt/signoff/sdc.tcl

set period 1000.0
set output_budget 100.0
set reset_bound 20.0

# Clock at 1 MHz
create_clock -name clk -period $period [get_ports {inputs[0]}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Derate every delay by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Time the outputs against the mean clock arrival
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max $output_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Bound the reset and drop its hold check
# reset_n clears the two-stage synchroniser at any time and its release is resynchronised
# to wake_clk inside, so its removal check would only judge the metastability that the
# synchroniser absorbs. The bound keeps its route short.
set_input_delay -clock clk 0.0 [get_ports {inputs[1]}]
set_max_delay -ignore_clock_latency $reset_bound -from [get_ports {inputs[1]}]
set_false_path -hold -from [get_ports {inputs[1]}]
