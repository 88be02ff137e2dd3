# ORFS configuration of the SAR logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_logic.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# synthesis
# We keep FSM recoding off, as in flow/synth.tcl, because it would drop the
# Johnson counter's illegal states and with them its self-correction.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -nofsm

# ORFS takes the SDC's period as picoseconds, and our SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 166667

# corners
# The logic runs on vddl, 1.35 V within 2 %. The slow view is the kit's
# lowest, under the rail-good release, and the fast one the quickest at or
# above the highest vddl.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# logic rail
export PWR_NETS_VOLTAGES = VDD 1.35
