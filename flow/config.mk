export DESIGN_NAME = boota_sequencer
export DESIGN_NICKNAME = boota_sequencer
export PLATFORM = sky130hd

BOOTA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BOOTA_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(BOOTA_ROOT)/rtl/boota_sequencer.sv
export SDC_FILE = $(BOOTA_ROOT)/flow/constraint.sdc

# clock period in ns, 25 for the 40 MHz master clock
export BOOTA_CLOCK_PERIOD ?= 25
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk 'BEGIN { print $(BOOTA_CLOCK_PERIOD) * 1000 }')

# slow and fast corners for repair and timing
# at 1.60 V the ss cells are slower cold than at 100 C, so the cold view is the slow corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BOOTA_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BOOTA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree runs in post_cts.tcl, which reads the SDC again so that the clock is propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BOOTA_ROOT)/flow/post_cts.tcl
export BOOTA_SDC_FILE = $(SDC_FILE)

export NUM_CORES = 1
