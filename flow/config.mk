# Samrix self-test sequencer on sky130hd
PROJECT_ROOT := $(abspath $(dir $(abspath $(DESIGN_CONFIG)))..)
HD_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = samrix_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/samrix_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/samrix_seq.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Threads
export NUM_CORES = 2

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
