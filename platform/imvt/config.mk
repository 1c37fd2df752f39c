export PROCESS = 130
IMVT_ROOT := $(abspath $(PLATFORM_DIR)/../..)
KIT_PLATFORM := $(FLOW_HOME)/platforms/sky130hd
IMVT_VIEWS ?= $(IMVT_ROOT)/build

# TECH AND LIBRARY
# The sky130hd platform's tech LEF, RC and layer map are read where they lie. The library's views
# are the ones that the project's make has just built.
export TECH_LEF = $(KIT_PLATFORM)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(IMVT_VIEWS)/lef/imvt7t.lef
export ADDITIONAL_LEFS += $(sort $(filter-out $(SC_LEF),$(wildcard $(IMVT_VIEWS)/lef/*.lef)))
export LIB_FILES = $(sort $(wildcard $(IMVT_VIEWS)/lib/*__tt.lib)) $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(IMVT_VIEWS)/gds/*.gds)) $(ADDITIONAL_GDS)

export FILL_CELLS ?= imvt__fill_1 imvt__fill_2
export TAP_CELL_NAME = imvt__tap_1
export DONT_USE_CELLS ?=

# FLOORPLAN
export PLACE_SITE = imvt7t
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# PLACE AND ROUTE
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MAX_ROUTING_LAYER ?= met5
export MIN_CLK_ROUTING_LAYER ?= met3
export FASTROUTE_TCL ?= $(KIT_PLATFORM)/fastroute.tcl

# PARASITICS AND STREAM OUT
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sky130hd.lyt
export FILL_CONFIG = $(KIT_PLATFORM)/fill.json
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
