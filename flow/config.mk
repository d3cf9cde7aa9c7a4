# Vicsa calibration logic on sky130hd

export DESIGN_NAME = vicsa_cal
export PLATFORM = sky130hd

VICSA_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PDK_ROOT ?= /opt/pdk
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES = $(abspath $(VICSA_FLOW)/../rtl/vicsa_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VICSA_FLOW)/vicsa_cal.sdc

# Repair at both ends of the supply range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Map against the slow corner, where the half-cycle paths from Q bind. The
# platform sets LIB_FILES to typical after this file is read, hence override.
override export LIB_FILES = $(SLOW_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Two threads, within the bench's share of the machine
export NUM_CORES = 2
