# ============================================================================
# platform.mk : detox platform for a design's config.mk
# ============================================================================

# The folder is taken while this file is read, because later includes
# move the last word of MAKEFILE_LIST
export PLATFORM     = detox
export PLATFORM_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
