export DESIGN_NAME     = argil_corr
export DESIGN_NICKNAME = argil_corr
export PLATFORM        = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/argil_corr.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/argil_corr.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# slow and fast library corners
PDK_ROOT ?= /opt/pdk
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired 100 ps over, because the extracted parasitics after
# routing take about 50 ps of it back
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export POST_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/route_post.tcl
