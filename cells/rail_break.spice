* ============================================================================
* rail_break.spice : cut of the ring's vdd rail between two segments
* ============================================================================
.subckt detox_rail_break vdd_left vdd_right vss iovdd iovss
*.PININFO vdd_left:B vdd_right:B vss:B iovdd:B iovss:B
.ends
