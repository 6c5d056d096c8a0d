==============
detox test die
==============

1. Pad ring
===========

The die's pad ring is built from the kit's sg13g2_io cells and the project's pad-ring blocks. Its
vdd rail carries 3.3 V and is cut by detox_rail_break into segments (doc/rail_break.rst), and
each segment has its own sg13g2_IOPadVdd and detox_clamp_rc (doc/clamp.rst). Signals use
sg13g2_IOPadAnalog. The die itself, its core blocks and its standby study are not built yet.

Every schematic and deck that holds kit pads reads them from the kit's CDL view, which
`detox io-netlist` writes as SPICE into build/io/sg13g2_io.spice at build time. The kit's spice
view differs from its GDS and CDL in the gate diodes of the output clamps, and it leaves the rppd
bodies of sg13g2_RCClampResistor on a sub! node of that subcircuit alone, so that its operating
point fails with a singular matrix. The converted view declares sub! global, and the decks tie
it to vss.

2. Pad leakage
==============

benches/pad_leakage.sp holds each power pad and the analog pad at DC with its own vdd and iovdd
sources at the corner's supply, vss and sub! at 0 V, and the analog pad's pad at 0 V. `make
pad-leakage` runs it at the three corners of signoff/die.limits.toml under the models and
.spiceinit of the characterisation, and a run whose log reports a singular matrix or a failed
gmin stepping fails. The following table gives the current that each pad draws from its vdd and
iovdd (reports/pad_leakage.csv, run of 2026-12-20 21:12 UTC).

==================== ============ ============ ============
pad                  typ (pA)     slow (pA)    fast (pA)
==================== ============ ============ ============
sg13g2_IOPadVdd      81.97        7644.3       616.6
sg13g2_IOPadIOVdd    81.97        7644.3       616.6
sg13g2_IOPadVss      0.020        0.994        0.022
sg13g2_IOPadIOVss    0.020        0.994        0.022
sg13g2_IOPadAnalog   50.75        3633.3       468.7
==================== ============ ============ ============

sg13g2_IOPadVdd and sg13g2_IOPadIOVdd hold the same RC-triggered clamp between their supply and
iovss. At rest its trigger holds the clamp's gate low, so the current is the off current of the
clamp device (172 fingers of 4.4 um at 0.6 um) and of its driver's PMOS (350 um at 0.5 um), with
3.3 V across each. The same deck runs those two devices alone, and their sum is set beside the pad
in the table below.

==================== ============ ============ ============
current              typ (pA)     slow (pA)    fast (pA)
==================== ============ ============ ============
clamp device alone   10.76        2263.7       0.26
driver PMOS alone    70.65        5380.2       615.8
sum                  81.41        7643.8       616.0
sg13g2_IOPadVdd      81.97        7644.3       616.6
==================== ============ ============ ============

The sum lies within 0.7% of the pad at every corner, so nearly all of the pad's standby current
is the off current of those two devices. The driver's PMOS dominates at the typical and fast
corners, and at the fast corner (-40 C, 3.6 V) it leaks more than at the typical one.
