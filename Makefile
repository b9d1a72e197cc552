# Sparo build

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
VENV     := build/venv
PYTHON   ?= $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

# Command benches run python3 from PATH, so the environment comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl gates gates-check venv test sim-main signoff clean

all: rtl gates

# Compile the sequencer for d_cosim (Icarus through ivlng)
rtl: build/rtl/sparo_seq.vvp

build/rtl/sparo_seq.vvp: rtl/sparo_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sparo_seq -o $@ $<

# Map the sequencer to the kit's standard cells
gates: spice/sparo_seq_gates.spice

# Synthesise, then write the netlist named by the first argument
synthesise = mkdir -p build/synth && \
	STDCELL=$(STDCELL) yosys -q -l build/synth/yosys.log -c synth/sparo_seq.tcl && \
	python3 synth/gates_to_spice.py build/synth/sparo_seq_gates.json $(STDCELL)/spice/sg13g2_stdcell.spice $(1)

spice/sparo_seq_gates.spice: rtl/sparo_seq.sv synth/sparo_seq.tcl synth/gates_to_spice.py
	$(call synthesise,$@)

# Check that the committed gate netlist is what the generator writes
gates-check:
	$(call synthesise,build/synth/regenerated.spice)
	cmp spice/sparo_seq_gates.spice build/synth/regenerated.spice

# Python environment for the tests, the model, the benches' scripts and the plots
venv: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest numpy scipy matplotlib

# Unit tests of the project's own measurements
test: rtl venv
	$(PYTHON) -m pytest -q tests

# Main testbench at the typical corner
sim-main: rtl extract
	signoff sim signoff/sparo.toml main --corner tt

# Whole sign-off
signoff: rtl extract
	signoff run signoff/sparo.toml

.PHONY: layout layout-plot layout-rules extract

# Draw the kernel from the kit's PCells into build/layout/sparo_kernel.gds
layout:
	$(PYTHON_EXE) layout/sparo_kernel.py

# Picture of the drawn kernel for the documents
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py

# Extract the drawn kernel and merge its parallel unit capacitors, for the whole-circuit benches
extract: layout venv
	signoff extract signoff/sparo_kernel.toml sparo_kernel
	$(PYTHON) layout/merge_units.py build/extracted/sparo_kernel.spice build/extracted/sparo_kernel_merged.spice

# Check the drawn kernel against LU.b and the wide-line spacing rules
layout-rules: layout
	$(PYTHON_EXE) layout/check_rules.py build/layout/sparo_kernel.gds --cell sparo_kernel

.PHONY: seq-bench flow model

# Check the sequencer against its reference model in Icarus
seq-bench: rtl
	python3 tb/seq_bench.py

# Fit the model to block runs at the typical corner and set it against the whole circuit
model: rtl extract
	signoff sim signoff/sparo.toml model --corner tt

# Place and route the sequencer through the stock flow, then time it and read its power
flow:
	python3 flow/run_flow.py

.PHONY: records plots

# Runs behind the datasheet's plots, one signoff sim for each bench and corner
# signoff sim judges the model's tt row at every corner that it is given, so its exit status is
# not used here. doc/plots.py fails on any figure that a run did not print.
RECORD_CORNERS = tt slow_cold slow_hot fast_hot

records: rtl extract
	for corner in $(RECORD_CORNERS); do \
		signoff sim signoff/sparo.toml model --corner $$corner --out build/records/model_$$corner; \
		signoff sim signoff/sparo.toml noise --corner $$corner --out build/records/noise_$$corner; \
	done; true
	signoff sim signoff/sparo.toml main --corner tt --out build/records/main_tt; true
	signoff sim signoff/sparo.toml active --corner tt --out build/records/active_tt; true

# Draw the datasheet's plots from the runs of make records
plots: venv
	$(PYTHON) doc/plots.py build/records doc

.PHONY: spread spectrum

# Draw 100 mismatch samples from the tt model, with the core's mismatch taken from the trim
# testbench's samples of the last signoff run
spread: venv
	$(PYTHON) model/spread.py build/records/model_tt/spec/model/tt/model/readings.json build/signoff/sparo/spec/trim doc

# Noise spectrum at Vref from .noise runs of the kernel at tt
spectrum: venv
	$(PYTHON) model/spectrum.py build/records/noise_tt/spec/noise/tt doc

clean:
	rm -rf build

.PHONY: skews

# Bias, OTA and main testbenches with the LV and HV families at different corners, outside CI
skews: rtl extract
	python3 tb/skews.py
