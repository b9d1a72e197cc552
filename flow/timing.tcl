# Sparo sequencer timing at one corner

read_liberty $::env(SPARO_LIBERTY)
read_verilog $::env(SPARO_NETLIST)
link_design sparo_seq
report_units

# Read the parasitics on both sides of the constraints
# The SDC measures the tree's mean arrival, which needs the parasitics, and a set_load
# read after the SPEF is only timed right once the SPEF is read again.
read_spef $::env(SPARO_SPEF)
set ::clock_tree_built 1
read_sdc $::env(SPARO_SDC)
read_spef $::env(SPARO_SPEF)

# Keep the constraints as the timer holds them
write_sdc -no_timestamp $::env(SPARO_SDC_READ)

# Count drivers that have loads but no parasitics
# The tree builder leaves dummy loads whose outputs drive nothing, which are skipped.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set bare 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin ne ""} {
    set net [$pin net]
  } else {
    set net [get_nets -quiet $name]
  }
  if {$net eq "" || $net eq "NULL"} continue
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  if {[llength $loads] > 0} {
    puts "no parasitics on driver $name"
    incr bare
  }
}
puts "drivers without parasitics: $bare"

# Check the constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# List slew, capacitance and fanout violators
# The violation-count commands crash the stand-alone sta, so the report is counted instead.
puts "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical end"

# Report the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Keep the worst paths in the log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
