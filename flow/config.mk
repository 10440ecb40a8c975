# sar_cal on sky130hd
flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sar_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/sar_cal.sv
export SDC_FILE      = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The library has no 125 C or 1.98 V view. The slow corner is ss at 1.60 V and 100 C, the hottest
# ss file at or below 1.62 V, and the fast one is ff at 1.95 V and -40 C, the highest ff supply.
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 70 cells and 770 um2 after synthesis, placed at about half density
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88

# Timing is repaired once, after the tree, with the SDC read again so the clock is propagated. The
# flow unsets SDC_FILE before that step, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export SAR_SDC      = $(SDC_FILE)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
