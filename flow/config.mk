# Wake-up sequencer, ORFS design configuration

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SG13G2_CELLS
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export WAKE_SDC = $(SDC_FILE)

# timed at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the die for the platform's power grid, whose TopMetal2 straps need about 55 um of core width.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 17.5 17.5 112.5 112.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Build the clock tree within the Liberty fanout limit, and repair timing after it in POST_CTS_TCL.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Leave out decap cells, which the DRC deck flags.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
