# ============================================================================
# config.mk : test block on the detox platform
# ============================================================================

DETOX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

include $(DETOX_ROOT)/build/platform/detox/platform.mk

export DESIGN_NAME   = block
export VERILOG_FILES = $(DETOX_ROOT)/flow/block_core.v $(DETOX_ROOT)/flow/block.v
export SDC_FILE      = $(DETOX_ROOT)/flow/block.sdc

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 50
export CORE_MARGIN      = 4.8

# ---------------------------------------------------------------- flow
export OR_SEED              = 1
export PRE_GLOBAL_PLACE_TCL = $(DETOX_ROOT)/flow/keep.tcl
