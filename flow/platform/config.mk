# ============================================================================
# config.mk : OpenROAD-flow-scripts platform of the detox row cells
# ============================================================================

# The platform folder is assembled by `make platform` in build/platform/detox;
# the kit's technology LEF and the flow's KLayout layer map are read where they lie.
export PROCESS = ihp-sg13g2
KIT_PLATFORM   = $(FLOW_HOME)/platforms/ihp-sg13g2

# ---------------------------------------------------------------- views
export TECH_LEF       = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF         = $(PLATFORM_DIR)/lef/detox.lef
export GDS_FILES      = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# ---------------------------------------------------------------- corners
# Synthesis maps against the typical Liberty alone, while OpenROAD times both corners
export CORNERS        = typ slow
export TYP_LIB_FILES  = $(PLATFORM_DIR)/lib/typ_3p30V_25C/detox.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/slow_3p00V_125C/detox.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ---------------------------------------------------------------- cells
export PLACE_SITE              = detox_site
export TIEHI_CELL_AND_PORT     = detox_tiehi HI
export TIELO_CELL_AND_PORT     = detox_tielo LO
export MIN_BUF_CELL_AND_PORTS  = detox_buf_2 A X
export ABC_DRIVER_CELL         = detox_buf_2
export ABC_LOAD_IN_FF          = 10.0
export FILL_CELLS              = detox_fill_1
export TAP_CELL_NAME           = detox_tap
export DONT_USE_CELLS          =

# ---------------------------------------------------------------- floorplan
export MAKE_TRACKS  = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL      = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL  = $(PLATFORM_DIR)/tapcell.tcl
export IO_PLACER_V  = Metal2
export IO_PLACER_H  = Metal3

# ---------------------------------------------------------------- place and route
export PLACE_DENSITY      ?= 0.60
export MIN_ROUTING_LAYER   = Metal2
export MAX_ROUTING_LAYER   = Metal5

# ---------------------------------------------------------------- parasitics and streaming
# The 3.3 V cells share the kit's back end of line, so the 1.2 V platform's RC data hold;
# the flow sources setRC.tcl from the platform folder by name, so it is linked there
export LAYER_PARASITICS_FILE = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES          = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE  = $(PLATFORM_DIR)/detox.lyt
export PWR_NETS_VOLTAGES  = VDD 3.3
export GND_NETS_VOLTAGES  = VSS 0.0
export IR_DROP_LAYER      = Metal1

# ---------------------------------------------------------------- metal fill
# Density fill of the kit platform's rules runs only when a design sets USE_FILL to 1
export FILL_CONFIG ?= $(KIT_PLATFORM)/fill.json
