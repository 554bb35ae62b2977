export PDK_ROOT ?= /opt/pdk
export KAUPASS_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = osc_counter
export DESIGN_NICKNAME = osc_counter
export PLATFORM = sky130hd
export WORK_HOME = $(KAUPASS_ROOT)/build/flow

export VERILOG_FILES = $(KAUPASS_ROOT)/rtl/osc_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(KAUPASS_ROOT)/flow/constraint.sdc

# Timing repair sees the slow and the fast corner; the typical Liberty serves synthesis.
SC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40

# SDC_FILE is unset after the tree is built, so the repair there reads it under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAUPASS_ROOT)/flow/post_cts.tcl
export KAUPASS_SDC = $(SDC_FILE)

export NUM_CORES ?= $(shell nproc)
export OR_SEED = 1
