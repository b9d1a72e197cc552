# Sparo build

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all rtl gates clean

all: rtl gates

# Compile the sequencer for d_cosim (Icarus through ivlng)
rtl: build/rtl/sparo_seq.vvp

build/rtl/sparo_seq.vvp: rtl/sparo_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sparo_seq -o $@ $<

# Map the sequencer to the kit's standard cells
gates: spice/sparo_seq_gates.spice

spice/sparo_seq_gates.spice: rtl/sparo_seq.sv synth/sparo_seq.tcl
	@mkdir -p build/synth
	STDCELL=$(STDCELL) yosys -q -l build/synth/yosys.log -c synth/sparo_seq.tcl

clean:
	rm -rf build
