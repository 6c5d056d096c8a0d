// ============================================================================
// ring/rail_break.rs : vdd cut of the pad ring
// ============================================================================

/// NWell of every kit pad beyond each side of its cell, in nm.
pub const PAD_WELL_OVERHANG: i64 = 620;
