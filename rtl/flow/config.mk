# Sequencer through the stock ORFS flow on sky130hd

MEESA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MEESA_ROOT := $(abspath $(MEESA_FLOW)/../..)
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = meesa_seq
export DESIGN_NICKNAME = meesa_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(MEESA_ROOT)/rtl/meesa_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MEESA_FLOW)/meesa_seq.sdc

export OPENROAD_EXE := $(shell command -v openroad)
export OPENSTA_EXE := $(shell command -v sta)
export YOSYS_EXE := $(shell command -v yosys)

# slow and fast corners
# The flow repairs at both, and run.sh times each from these lists. ss_n40C_1v60 is the kit's
# view nearest the slow corner (ss, 1.62 V, -40 C) on the low side of the supply.
# ff_n40C_1v95 gave less hold slack on the routed block than ff_100C_1v95, the one nearest
# the fast corner (ff, 1.98 V, 85 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with 0.1 ns to spare, because the repair sees estimated wires and the
# routed wires can differ.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# Set by hand, so that the 55 um core holds two power and two ground stripes on met4 and on
# met5, whose pitch in the kit's grid is 27 um.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.4

export USE_FILL = 1
export OR_SEED = 1
