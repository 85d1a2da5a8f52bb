# zamfly_logic flow settings

PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = zamfly_logic
export DESIGN_NICKNAME = zamfly_logic
export PLATFORM        = sky130hd
export WORK_HOME      ?= $(PROJECT)/build/flow
export NUM_CORES      ?= 2

# Sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc

# Skip the generic ABC pass, which would map the counters to slow ripple adders
export SYNTH_ARGS = -noabc

# Repair at both extremes of the kit
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns, because the flow's estimated parasitics differ from the extraction
# that the routed design is timed on.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55
