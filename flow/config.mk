# ORFS design configuration for the sequencer on sky130hd

root := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = selftest_seq
export VERILOG_FILES = $(root)/rtl/selftest_seq.sv $(root)/rtl/ctrl_phase.sv

export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(root)/flow/constraint.sdc

# abc takes the period in ps
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Slow and fast corners
libs = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(libs)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(libs)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree
# cts.tcl unsets SDC_FILE, so the constraints reach POST_CTS_TCL as FLOW_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(root)/flow/post_cts.tcl
export FLOW_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export NUM_CORES = 2
