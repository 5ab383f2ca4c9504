# ----------------------------------------------------------------------------
# config.mk : cavnul_seq through the stock sky130hd flow
# ----------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = cavnul_seq
export DESIGN_NICKNAME = cavnul_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/cavnul_seq.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# ---- corners ----------------------------------------------------------------
# The kit's views stop at 100 C, and 1.60 V stands for 1.62 V. ss at -40 C is
# the slower of its two ss views at 1.60 V for flops and buffers, and ff at
# -40 C and 1.95 V the fastest view within the supply range. Timed once on the
# routed block, the 100 C views gave more slack (setup 0.96 ns at ss, hold
# 0.087 ns at ff, against 0.467 and 0.064 ns here).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and repair ---------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# One strong buffer on every port, so the thirty sampling outputs have equal
# edges; the flow's own choice was a delay cell.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_4
