# OpenROAD-flow-scripts design config for the zavsat_path fixture.
# Used by flow/run_flow.sh from a copy of flow/ outside the repository:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<build>/design/config.mk ...
# All design files are taken from the folder holding this config.mk.
ZAVSAT_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = zavsat_path
export DESIGN_NICKNAME = zavsat_path

# Structural netlist: no yosys synthesis, the netlist is taken as 1_2_yosys.v.
export SYNTH_NETLIST_FILES = $(ZAVSAT_DIR)/zavsat_path.v
export VERILOG_FILES       = $(ZAVSAT_DIR)/zavsat_path.v
export SDC_FILE            = $(ZAVSAT_DIR)/zavsat_path.sdc

# 140 x 140 um die, core 20 um inside (smaller fails PDN-0351 / PDN-0185).
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# No input/output buffers on the ports.
export DONT_BUFFER_PORTS = 1

# Fill only: the decap cells break DRC rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reproducible detailed routing.
export OR_SEED ?= 42

# dont_touch on the path cells/nets; released around PDN (global_connect skips
# dont_touch cells) and for the flops around CTS (ODB-0370).
export POST_SYNTH_TCL     = $(ZAVSAT_DIR)/protect.tcl
export PRE_FLOORPLAN_TCL  = $(ZAVSAT_DIR)/protect.tcl
export PRE_PDN_TCL        = $(ZAVSAT_DIR)/pre_pdn.tcl
export POST_PDN_TCL       = $(ZAVSAT_DIR)/post_pdn.tcl
export PRE_CTS_TCL        = $(ZAVSAT_DIR)/pre_cts.tcl
export POST_CTS_TCL       = $(ZAVSAT_DIR)/post_cts.tcl
