* ============================================================================
* ring_sample.spice : two ring segments, each with a kit pad and clamp_rc
* ============================================================================
* The kit pads come from its CDL view of sg13g2_io, which `make io` writes
* as SPICE. Its spice view gives another gate diode and no substrate ties.
.include build/io/sg13g2_io.spice

.subckt detox_ring_sample vdd_left vdd_right vss iovdd iovss
*.PININFO vdd_left:B vdd_right:B vss:B iovdd:B iovss:B

* Left segment, the cut, right segment
Xpad_vdd     iovdd iovss vdd_left  vss sg13g2_IOPadVdd
Xclamp_left  vdd_left  vss iovdd iovss detox_clamp_rc
Xbreak       vdd_left vdd_right vss iovdd iovss detox_rail_break
Xclamp_right vdd_right vss iovdd iovss detox_clamp_rc
Xpad_vss     iovdd iovss vdd_right vss sg13g2_IOPadVss
.ends
