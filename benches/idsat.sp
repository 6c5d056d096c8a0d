idsat.sp : saturation current per um of the 3.3 V devices
* ============================================================================
* idsat.sp : on-current of sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um
* ============================================================================

.lib cornerMOShv.lib mos_tt
.options num_threads=1
.temp 25

* NMOS, gate and drain at 3.3 V
Vdn dn 0 3.3
Vgn gn 0 3.3
XMN dn gn 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* PMOS, gate and drain at 0 V, source at 3.3 V
Vsp sp 0 3.3
Vdp dp 0 0
XMP dp 0 sp sp sg13_hv_pmos w=1u l=0.45u ng=1

.control
op
let nmos_ma_per_um = -i(Vdn) * 1e3
let pmos_ma_per_um = i(Vdp) * 1e3
let ratio = nmos_ma_per_um / pmos_ma_per_um
echo "nmos_ma_per_um = $&nmos_ma_per_um"
echo "pmos_ma_per_um = $&pmos_ma_per_um"
echo "ratio = $&ratio"
.endc
.end
