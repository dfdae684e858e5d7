FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/../..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = sukhet_seq
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sukhet_seq.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/sukhet_seq.sdc

# CORNERS
# ss at -40 C is the slowest 1.60 V view, because these cells are slower cold
# than at 100 C at that supply. ff at -40 C and 1.95 V has the fastest
# clock-to-output of the registers, which sets the hold of the step counter.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# Four registers and under twenty gates. The core still holds one met4 and one met5
# stripe of the stock grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

# CLOCK TREE
# Timing is repaired after the SDC is read again on the built tree, so that the
# port delays count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export SUKHET_SEQ_SDC = $(SDC_FILE)
