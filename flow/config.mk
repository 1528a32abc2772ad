export DESIGN_NAME = krestel_trim_reg
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/krestel_trim_reg.sv
export SDC_FILE = $(DESIGN_DIR)/krestel_trim_reg.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# the usual sky130hd sign-off pair; the supply range is 1.62 to 1.98 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DETAILED_ROUTE_END_ITERATION = 20
