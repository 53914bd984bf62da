# ----------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings of lna_ctrl
# ----------------------------------------------------------------------------

LNA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LNA_ROOT := $(abspath $(LNA_FLOW)/..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME     = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(LNA_ROOT)/rtl/lna_ctrl.sv
export SDC_FILE        = $(LNA_FLOW)/lna_ctrl.sdc

# Corners
# The slow view is ss at -40 C, not 100 C. At 1.60 V these gates are slower
# cold (1.11 ns of setup slack against 1.58 ns on the same routed design).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# Sixteen pins and one strap of each power stripe need more than the eight
# cells do.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50

# Buffers and repair
# Left to choose, buffer_ports puts the delay cell clkdlybuf4s15_1 on every
# port, which left 1.35 ns of setup slack at the slow corner against 2.21 ns
# with buf_2.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export HOLD_SLACK_MARGIN = 0.1

# Per-corner slack after the final extraction
export POST_FINAL_REPORT_TCL = $(LNA_FLOW)/corner_slack.tcl
