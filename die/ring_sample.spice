* ============================================================================
* ring_sample.spice : kit power pads and clamp_rc on one ring edge
* ============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

.subckt detox_ring_sample vdd vss iovdd iovss
*.PININFO vdd:B vss:B iovdd:B iovss:B

* Pads and clamp, left to right
Xpad_vdd vss vdd iovss iovdd sg13g2_IOPadVdd
Xclamp   vdd vss iovdd iovss detox_clamp_rc
Xpad_vss vss vdd iovss iovdd sg13g2_IOPadVss

* Substrate ties
* The kit's spice view of the pads leaves out the ptap1 ties of vss and iovss
* to sub!, which its CDL view of sg13g2_IOPadVss holds, so they are written here.
XRvss   vss   sub! ptap1 r=22.832   w=4.85u l=4.85u
XRiovss iovss sub! ptap1 r=174.346m w=73u   l=73u
.ends
