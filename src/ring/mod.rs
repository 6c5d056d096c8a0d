// ============================================================================
// ring/mod.rs : pad-ring blocks beside the kit's sg13g2_io cells
// ============================================================================

/// Cells that the block generator draws, not the row grid.
pub const BLOCKS: [&str; 2] = ["clamp_rc", "rail_break"];

pub fn is_block(short: &str) -> bool {
    BLOCKS.contains(&short)
}
