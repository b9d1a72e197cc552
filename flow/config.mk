# Sparo sequencer flow configuration

export SPARO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SPARO_ROOT := $(abspath $(SPARO_FLOW)/..)
export WORK_HOME ?= $(SPARO_ROOT)/build/flow
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sparo_seq
export PLATFORM = ihp-sg13g2

# Sources and constraints
export VERILOG_FILES = $(SPARO_ROOT)/rtl/sparo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SPARO_FLOW)/sparo_seq.sdc
export SPARO_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA = 1

# Repair at both corners with the kit's own Liberty
# The platform folder holds an older release of the same views, and the stand-alone timing
# reads the kit's, so the flow repairs against what is later judged.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# Floorplan with the stock power grid
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SPARO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SPARO_FLOW)/fastroute.tcl

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Rebuild the port budgets on the built tree before timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SPARO_FLOW)/post_cts.tcl

# Fill the rows before detailed routing
# The stock list carries decap cells, and fillers placed after routing were not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SPARO_FLOW)/pre_route.tcl
