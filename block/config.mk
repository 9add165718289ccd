# Umdril routed block

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
UMDRIL_BUILD ?= $(abspath $(BLOCK_HOME)/../build)

export DESIGN_NAME = umdril_block
export PLATFORM = ihp-sg13g2

# Take the netlist as written
export BLOCK_NETLIST ?= $(BLOCK_HOME)/umdril_block.v
export VERILOG_FILES = $(BLOCK_NETLIST)
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export SDC_FILE = $(BLOCK_HOME)/umdril_block.sdc

# Add the library's views
export ADDITIONAL_LEFS = $(wildcard $(UMDRIL_BUILD)/lef/*.lef)
export ADDITIONAL_TYP_LIBS = $(UMDRIL_BUILD)/lib/umdril_typ_1p20V_25C.lib
export ADDITIONAL_GDS = $(wildcard $(UMDRIL_BUILD)/gds/*.gds)

# Keep every instance and master
# Timing-driven placement starts by removing buffers, and the repair steps
# resize cells and insert buffers, tie cells and antenna diodes. The hook
# marks every net dont_touch against the resizer's buffering, which can't be
# skipped, and block/figures.py fails the run on any other change.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/keep.tcl

# Floorplan
# The margins put the core's lower left corner on the site and row grid
# (0.48 by 3.78 um), so the core is not snapped smaller, and leave the power
# ring its 17.5 um.
export CORE_UTILIZATION = 70
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 18.90 18.90 18.72 18.72
export PDN_TCL = $(BLOCK_HOME)/pdn.tcl

# Fill with plain fill cells, since the kit's decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Route with a fixed seed
export OR_SEED = 1
export NUM_CORES ?= $(shell nproc)
