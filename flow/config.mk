export DESIGN_NAME = conhat_seq
export PLATFORM    = sky130hd

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(ROOT_DIR)/rtl/conhat_seq.sv
export SDC_FILE      = $(FLOW_DIR)/conhat_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# the platform has only the typical Liberty, so both corners come from the PDK
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# port buffers
# left to itself buffer_ports picks a delay cell, which gives a 1 ns edge into
# the outputs' load
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# timing repair
# the post-CTS repair runs from the hook, after the SDC is read again, so the
# output budgets count from the built tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONHAT_SDC = $(SDC_FILE)
