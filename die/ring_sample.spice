* ============================================================================
* ring_sample.spice : two ring segments, each with a kit pad and clamp_rc
* ============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

.subckt detox_ring_sample vdd_left vdd_right vss iovdd iovss
*.PININFO vdd_left:B vdd_right:B vss:B iovdd:B iovss:B

* Left segment, the cut, right segment
Xpad_vdd     vss vdd_left  iovss iovdd sg13g2_IOPadVdd
Xclamp_left  vdd_left  vss iovdd iovss detox_clamp_rc
Xbreak       vdd_left vdd_right vss iovdd iovss detox_rail_break
Xclamp_right vdd_right vss iovdd iovss detox_clamp_rc
Xpad_vss     vss vdd_right iovss iovdd sg13g2_IOPadVss

* Substrate ties
* The kit's spice view of the pads leaves out the ptap1 ties of vss and iovss
* to sub!, which its CDL view of sg13g2_IOPadVss holds, so they are written here.
XRvss   vss   sub! ptap1 r=22.832   w=4.85u l=4.85u
XRiovss iovss sub! ptap1 r=174.346m w=73u   l=73u
.ends
