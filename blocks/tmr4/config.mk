export DESIGN_NAME = tmr4
export PLATFORM = sky130hd

BLOCK_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(BLOCK_SOURCE)/../..)
export WORK_HOME = $(PROJECT_ROOT)/build/blocks/tmr4

# NETLIST
# The structural netlist skips synthesis, so Yosys never remaps the gemel cells.
export VERILOG_FILES = $(BLOCK_SOURCE)/tmr4.v
export SYNTH_NETLIST_FILES = $(BLOCK_SOURCE)/tmr4.v
export SDC_FILE = $(BLOCK_SOURCE)/constraint.sdc

# GEMEL CELLS
export ADDITIONAL_LEFS = $(sort $(wildcard $(PROJECT_ROOT)/views/lef/*.lef))
export ADDITIONAL_LIBS = $(PROJECT_ROOT)/views/lib/gemel_tt.lib
export ADDITIONAL_GDS = $(patsubst $(PROJECT_ROOT)/views/lef/%.lef,$(PROJECT_ROOT)/build/gds/%.gds,$(ADDITIONAL_LEFS))
export PRE_SYNTH_TCL = $(PROJECT_ROOT)/blocks/dont_touch.tcl
export POST_PDN_TCL = $(PROJECT_ROOT)/blocks/connect_power.tcl

# FLOORPLAN
# The core is given outright as seven rows of 56 sites, because CORE_UTILIZATION snaps to
# whole rows. With the 20-site latch, seven rows of 50 sites fail detailed placement
# (DPL-0036), as eight rows of 44 did with the 18-site one.
export DIE_AREA = 0 0 31.28 24.48
export CORE_AREA = 2.76 2.72 28.52 21.76
export PDN_TCL = $(BLOCK_SOURCE)/pdn.tcl

# PLACEMENT
# Port buffers of 8 sites each would overfill the core.
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY = 0.90

# RUN
export OR_SEED = 1
export NUM_CORES ?= $(shell nproc)
