IMVT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export PLATFORM = imvt
export PLATFORM_DIR = $(IMVT_ROOT)/platform/imvt

# The netlist is written by block/tour.tcl, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(IMVT_ROOT)/build/tour/$(DESIGN_NAME).v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(IMVT_ROOT)/block/tour.sdc

# Every flavour must stay where the netlist puts it, so the flow neither buffers nor resizes.
export PRE_FLOORPLAN_TCL = $(IMVT_ROOT)/block/hooks/floorplan.tcl
export PRE_RESIZE_TCL = $(IMVT_ROOT)/block/hooks/resize.tcl
export PRE_CTS_TCL = $(IMVT_ROOT)/block/hooks/cts.tcl
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export OR_SEED = 1

# Tours hold no constants, and the library has no tie cell yet.
export SKIP_REPAIR_TIE_FANOUT = 1

# One size for every tour, wide enough for two pairs of met4 straps of the platform's grid.
export DIE_AREA ?= 0 0 30 30
export CORE_AREA ?= 5 5 25 25
export PLACE_DENSITY ?= 0.5
