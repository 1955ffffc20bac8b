# faintleak_ctrl on sky130hd, in the stock OpenROAD flow
FAINTLEAK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FAINTLEAK_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = faintleak_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FAINTLEAK_FLOW)/../rtl/faintleak_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FAINTLEAK_FLOW)/faintleak_ctrl.sdc

# The platform's full-adder cells take about 1 ns each at the slow corner and sat
# on the path from rep_q, which then missed setup by 30 ps. ABC's own gates meet it.
export ADDER_MAP_FILE :=

# Repair at both ends of the macro's range, not at typical alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FAINTLEAK_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FAINTLEAK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
