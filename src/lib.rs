// ============================================================================
// lib.rs : detox, thick-oxide row cells for IHP SG13G2
// ============================================================================

pub mod antenna;
pub mod bench;
pub mod cdl;
pub mod char;
pub mod checks;
pub mod corner;
pub mod draw;
pub mod flop;
pub mod fo4;
pub mod func;
pub mod gds;
pub mod generate;
pub mod geom;
pub mod grid;
pub mod inventory;
pub mod leakage;
pub mod lef;
pub mod liberty;
pub mod library;
pub mod netlist;
pub mod place;
pub mod ring;
pub mod route;
pub mod spice;
pub mod tech;
pub mod tool;
pub mod verilog;
pub mod views;
pub mod why;
