# ============================================================================
# keep.tcl : explicit instances that global placement must keep
# ============================================================================

# Timing-driven global placement removes every buffer before it places, and the
# resizer may remove or resize one later, so the wrapper's cells are kept as drawn
set_dont_touch [get_cells {serial_buffer serial_driver idle_gate}]
