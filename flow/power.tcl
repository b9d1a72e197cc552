# Sparo sequencer power at the typical corner

read_liberty $::env(SPARO_LIBERTY)
read_verilog $::env(SPARO_NETLIST)
link_design sparo_seq

# Read the parasitics on both sides of the constraints
read_spef $::env(SPARO_SPEF)
set ::clock_tree_built 1
read_sdc $::env(SPARO_SDC)
read_spef $::env(SPARO_SPEF)

# Annotate the simulated window and report
read_vcd -scope $::env(SPARO_SCOPE) $::env(SPARO_VCD)
report_activity_annotation
report_power -digits 6
report_power -instances [get_cells *] -digits 6
