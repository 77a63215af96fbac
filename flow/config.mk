export FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = sh_seq
export DESIGN_NICKNAME = sh_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sh_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# ORFS drops SDC_FILE before clock tree synthesis, so the post-tree repair reads it under its own name
export SH_SEQ_SDC = $(SDC_FILE)

# timing corners, outside the supply and temperature range of the design on both sides
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# the platform's power grid stops with PDN-0185 on a core of 29 um, too small for its met4 and met5 straps
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5.52 5.44 39.56 40.8
export PLACE_DENSITY = 0.5

# timing repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# the resizer's default port buffer is a delay cell, too weak for the loads beside the block
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# A dlygate4sd3_1 alone draws about 0.6 uA at ss_hot in the kit's models, whatever its input,
# against a power-down budget of 1 uA for the whole stage, so hold repair must use buffers.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal* sky130_fd_sc_hd__clkdlybuf*
