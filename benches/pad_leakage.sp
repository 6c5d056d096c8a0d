pad_leakage.sp : standby current of the kit's power and analog pads
* ============================================================================
* pad_leakage.sp : kit pads at DC, from the converted CDL view
* ============================================================================

* The runner (scripts/pad_leakage.rs) puts the corner's models and .param vdd
* ahead of this deck and includes the pads from the kit's CDL, written as SPICE
* by `detox io-netlist`, because the kit's spice view leaves sub! floating
* inside the pads' resistor subcircuits and its operating point fails. sub! is
* tied to vss here.

* ---------------------------------------------------------------- options
.options gmin=1e-15 abstol=1e-15

* ---------------------------------------------------------------- ground
Vvss vss 0 0
Vsub sub! 0 0

* ---------------------------------------------------------------- pads
* Each pad has supplies of its own, so that its current is read alone
Vvdd_vdd     vdd_vdd     0 {vdd}
Viovdd_vdd   iovdd_vdd   0 {vdd}
Xvdd   iovdd_vdd   vss vdd_vdd   vss sg13g2_IOPadVdd

Vvdd_vss     vdd_vss     0 {vdd}
Viovdd_vss   iovdd_vss   0 {vdd}
Xvss   iovdd_vss   vss vdd_vss   vss sg13g2_IOPadVss

Vvdd_iovdd   vdd_iovdd   0 {vdd}
Viovdd_iovdd iovdd_iovdd 0 {vdd}
Xiovdd iovdd_iovdd vss vdd_iovdd vss sg13g2_IOPadIOVdd

Vvdd_iovss   vdd_iovss   0 {vdd}
Viovdd_iovss iovdd_iovss 0 {vdd}
Xiovss iovdd_iovss vss vdd_iovss vss sg13g2_IOPadIOVss

* The analog pad with its pad held low, as a signal pad of the die in standby
Vvdd_ana     vdd_ana     0 {vdd}
Viovdd_ana   iovdd_ana   0 {vdd}
Vpad_ana     pad_ana     0 0
Xana   iovdd_ana   vss pad_ana padres_ana vdd_ana vss sg13g2_IOPadAnalog

* ---------------------------------------------------------------- hand comparison
* The off devices of sg13g2_IOPadVdd alone: its clamp (172 fingers of 4.4 um
* at 0.6 um, gate low, drain at vdd) and its driver's PMOS (350 um at 0.5 um,
* gate at vdd, drain low)
Vclamp clamp_d 0 {vdd}
Xclamp clamp_d 0 0 0 sg13_hv_nmos w=4.4u l=0.6u ng=1 m=172
Vdriver driver_s 0 {vdd}
Xdriver 0 driver_s driver_s driver_s sg13_hv_pmos w=350u l=0.5u ng=50

.control
op
let vdd_pad_pa    = -(i(vvdd_vdd) + i(viovdd_vdd)) * 1e12
let vss_pad_pa    = -(i(vvdd_vss) + i(viovdd_vss)) * 1e12
let iovdd_pad_pa  = -(i(vvdd_iovdd) + i(viovdd_iovdd)) * 1e12
let iovss_pad_pa  = -(i(vvdd_iovss) + i(viovdd_iovss)) * 1e12
let analog_pad_pa = -(i(vvdd_ana) + i(viovdd_ana)) * 1e12
let clamp_off_pa  = -i(vclamp) * 1e12
let driver_off_pa = -i(vdriver) * 1e12
let off_sum_pa    = clamp_off_pa + driver_off_pa
echo "@@ vdd_pad_pa $&vdd_pad_pa"
echo "@@ vss_pad_pa $&vss_pad_pa"
echo "@@ iovdd_pad_pa $&iovdd_pad_pa"
echo "@@ iovss_pad_pa $&iovss_pad_pa"
echo "@@ analog_pad_pa $&analog_pad_pa"
echo "@@ clamp_off_pa $&clamp_off_pa"
echo "@@ driver_off_pa $&driver_off_pa"
echo "@@ off_sum_pa $&off_sum_pa"
.endc
.end
