rail_ramp.sp : detox_rail_break, DC leakage and coupling between its vdd ends
* ============================================================================
* rail_ramp.sp : rail break leakage and coupling between its vdd ends
* ============================================================================

* ---------------------------------------------------------------- options
.options gmin=1e-15 abstol=1e-15

* ---------------------------------------------------------------- DC leakage
* 3.3 V across the cut at every corner
Vleft  left  0 3.3
Vright right 0 0
Xdc left right vss iovdd iovss detox_rail_break

* ---------------------------------------------------------------- coupling
* The right end steps from 0 to 3.3 V in 10 ns, while the left end is held at
* the corner's supply through 1 kOhm
Vstep step 0 pwl(0 0 1n 0 11n 3.3)
Vhold hold 0 {vdd}
Rhold hold held 1k
Xedge held step vss iovdd iovss detox_rail_break

* ---------------------------------------------------------------- ring nets
Vvss   vss   0 0
Viovss iovss 0 0
Viovdd iovdd 0 {vdd}

.control

* The current that the left source sends into the right one
op
let leakage_pa = abs(i(vright)) * 1e12
echo "leakage_pa = $&leakage_pa"

tran 10p 31n 0 10p
let excursion = abs(v(held) - v(hold))
meas tran coupled_v max excursion from=0 to=31n
let coupled_mv = coupled_v * 1e3
echo "coupled_mv = $&coupled_mv"
.endc
.end
