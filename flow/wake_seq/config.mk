# wake_seq on sky130hd, read by OpenROAD-flow-scripts as DESIGN_CONFIG

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = sky130hd

WAKE_SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
WAKE_SEQ_ROOT := $(abspath $(WAKE_SEQ_FLOW_DIR)/../..)

export VERILOG_FILES = $(WAKE_SEQ_ROOT)/rtl/wake_clock_gate.sv $(WAKE_SEQ_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(WAKE_SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# ss at 1.60 V and ff at 1.95 V bracket the 1.7 to 1.9 V supply. Both are the
# -40 C views, because the kit's cells are slower cold than hot at 1.60 V.
WAKE_SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WAKE_SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(WAKE_SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5.52 5.44 34.5 35.36
export PLACE_DENSITY = 0.6
