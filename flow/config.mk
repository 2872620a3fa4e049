# ORFS configuration of the calibration SAR on sky130hd
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_sar.sv
export SDC_FILE = $(PROJECT_DIR)/flow/cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# At 1.60 V the cold slow library is slower than the hot one (temperature inversion), and the cold fast
# library is the faster of the two at 1.95 V, so both ends are taken at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# With the stock 1 um margin an edge pin sat against a rail's via stack, and the router took 27 iterations
# to clear the met3 spacing error there.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# per-corner slack from the final timing session
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl
