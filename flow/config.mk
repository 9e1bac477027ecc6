# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for crila_sequencer
# ---------------------------------------------------------------------------
# FLOW_INPUT is the run-time folder that scripts/flow.sh fills with the RTL
# and this folder's files.

export DESIGN_NAME     = crila_sequencer
export DESIGN_NICKNAME = crila_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_INPUT)/crila_sequencer.sv
export SDC_FILE      = $(FLOW_INPUT)/constraint.sdc

# Timing corners
# The slowest and the fastest Liberty corners inside the macro's range. Both
# are at -40 C, since the slow cells are slower cold at 1.60 V. The kit has
# no view above 1.95 V.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
# A few dozen cells. The die is sized for two met4 and two met5 straps.
export DIE_AREA         = 0 0 60 60
export CORE_AREA        = 10 10 50 50
export PLACE_DENSITY    = 0.35
