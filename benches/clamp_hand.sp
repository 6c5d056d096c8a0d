clamp_hand.sp : device figures behind the clamp_rc hand calculations
* ============================================================================
* clamp_hand.sp : device figures behind the clamp_rc hand calculations
* ============================================================================

* The slow corner is loaded here. For another corner, change the three section
* names and the temperature together (mos_tt, res_typ and cap_typ at 25;
* mos_ff, res_bcs and cap_bcs at -40).
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.options num_threads=1 gmin=1e-15 abstol=1e-15
.temp 125

* ---------------------------------------------------------------- on-current
* 1 um as in idsat.sp, and one 14 um finger of the clamp device
Vd33 d33 0 3.3
XM33 d33 d33 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Vd30 d30 0 3.0
XM30 d30 d30 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Vdf  df  0 3.3
XMF  df  df  0 0 sg13_hv_nmos w=14u l=0.45u ng=1

* ---------------------------------------------------------------- clamp device
Vdc dc 0 3.3
Vgc gc 0 0
XMC dc gc 0 0 sg13_hv_nmos w=336u l=0.45u ng=24

* ---------------------------------------------------------------- inverter
Vsi si 0 3.3
Vin in 0 0
XMP out in si si sg13_hv_pmos w=40u l=0.45u ng=4
XMN out in 0  0  sg13_hv_nmos w=10u l=0.45u ng=2

* ---------------------------------------------------------------- trigger
Vr r 0 1
XR r 0 0 rppd w=0.5u l=48u
Vc c 0 dc 0 ac 1
XC c 0 cap_cmim w=62u l=50u

.control
op
let ma_per_um_3v3 = -i(vd33) * 1e3
let ma_per_um_3v0 = -i(vd30) * 1e3
let finger_ma_per_um_3v3 = -i(vdf) * 1e3 / 14
let segment_kohm = 1e-3 / -i(vr)
echo "ma_per_um_3v3 = $&ma_per_um_3v3"
echo "ma_per_um_3v0 = $&ma_per_um_3v0"
echo "finger_ma_per_um_3v3 = $&finger_ma_per_um_3v3"
echo "segment_kohm = $&segment_kohm"

* gate level at which the clamp device carries 1 mA with 3.3 V on its drain
dc vgc 0 3.3 1m
let iclamp = -i(vdc)
meas dc gate_1ma when iclamp=1m
set level = $&gate_1ma

* inverter switching point, and the input that puts its output at gate_1ma
dc vin 0 3.3 1m
meas dc switch_point when v(out)=v(in)
meas dc input_1ma when v(out)=$level fall=1

* trigger capacitor at 1 kHz
ac lin 1 1k 1k
let cap_pf = -imag(i(vc)) / (2 * pi * 1e3) * 1e12
echo "cap_pf = $&cap_pf"
.endc
.end
