###############################################################################
# Created by write_sdc
###############################################################################
current_design sparo_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {inputs[0]}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {inputs[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[0]}]
set_output_delay 100.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[1]}]
set_output_delay 100.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[2]}]
set_output_delay 100.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[3]}]
set_output_delay 100.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[4]}]
set_output_delay 100.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[5]}]
set_output_delay 100.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {core_on$_DFF_PN0_/CLK}] [get_ports {outputs[5]}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {inputs[1]}] 20.0000
set_false_path -hold\
    -from [get_ports {inputs[1]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {outputs[5]}]
set_load -pin_load 0.0100 [get_ports {outputs[4]}]
set_load -pin_load 0.0100 [get_ports {outputs[3]}]
set_load -pin_load 0.0100 [get_ports {outputs[2]}]
set_load -pin_load 0.0100 [get_ports {outputs[1]}]
set_load -pin_load 0.0100 [get_ports {outputs[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {inputs[1]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {inputs[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_fanout 8.0000 [current_design]
