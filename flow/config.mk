export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_SAR_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(TRIM_SAR_ROOT)/flow/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.40 64.60
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_SAR_ROOT)/flow/post_cts.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(TRIM_SAR_ROOT)/flow/corner_slack.tcl

# RUN
export OR_SEED = 7
export NUM_CORES = 2
