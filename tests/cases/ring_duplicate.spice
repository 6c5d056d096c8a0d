* ============================================================================
* ring_duplicate.spice : two resistors named XR7
* ============================================================================
.subckt detox_clamp_rc vdd vss iovdd iovss
*.PININFO vdd:B vss:B iovdd:B iovss:B

* Trigger resistor, 13 rppd segments in series from vdd to rc
XR1  vdd r1  vss rppd w=0.5u l=48u
XR2  r1  r2  vss rppd w=0.5u l=48u
XR3  r2  r3  vss rppd w=0.5u l=48u
XR4  r3  r4  vss rppd w=0.5u l=48u
XR5  r4  r5  vss rppd w=0.5u l=48u
XR6  r5  r6  vss rppd w=0.5u l=48u
XR7  r6  r7  vss rppd w=0.5u l=48u
XR7  r7  r8  vss rppd w=0.5u l=48u
XR9  r8  r9  vss rppd w=0.5u l=48u
XR10 r9  r10 vss rppd w=0.5u l=48u
XR11 r10 r11 vss rppd w=0.5u l=48u
XR12 r11 r12 vss rppd w=0.5u l=48u
XR13 r12 rc  vss rppd w=0.5u l=48u

* Trigger capacitor, top plate on rc
XC1 rc vss cap_cmim w=62u l=50u

* Gate driver
XMP gate rc vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4
XMN gate rc vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* Clamp device
XMC vdd gate vss vss sg13_hv_nmos w=336u l=0.45u ng=24

* Trigger reset: rc follows a collapsing vdd, so that a second edge is clamped too
XDR rc vdd dpantenna w=0.48u l=0.48u
.ends
