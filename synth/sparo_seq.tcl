# Sparo sequencer synthesis

set stdcell $::env(STDCELL)
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/synth

# Read the cells and the design
yosys log "Reading $liberty"
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS --top sparo_seq rtl/sparo_seq.sv

# Map to the standard cells
yosys synth -top sparo_seq -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Write the netlist for the SPICE step
yosys tee -o $build/cells.txt stat -liberty $liberty
yosys write_verilog -noattr $build/sparo_seq_gates.v
yosys write_json $build/sparo_seq_gates.json
