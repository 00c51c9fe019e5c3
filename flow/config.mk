# tupclk_counter through the kit's stock OpenROAD flow (ORFS, sky130hd).
# Read by flow/run.sh, which sets TUPCLK_ROOT and WORK_HOME (a build folder,
# never inside $FLOW_HOME); not meant to be used on its own.
export DESIGN_NAME     = tupclk_counter
export DESIGN_NICKNAME = tupclk_counter
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(TUPCLK_ROOT)/rtl/tupclk_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TUPCLK_ROOT)/flow/constraint.sdc

# Timing at the kit's own slow and fast Liberty corners, which bound the IP's
# 1.62-1.98 V and -40..85 C: slow 1.60 V 100 C, fast 1.95 V -40 C. Synthesis
# maps with the platform's typical library (LIB_FILES).
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The repair steps aim 50 ps past zero, so that the derated sign-off numbers
# keep a margin after the final extraction.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# About 110 cells: a small square core, loosely placed so that routing and
# antenna repair have room.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Per-corner worst slacks and the routed design's antenna check, written to
# the reports folder after the flow's own final report.
export POST_FINAL_REPORT_TCL = $(TUPCLK_ROOT)/flow/final_sta.tcl
