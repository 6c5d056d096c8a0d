clamp_ramp.sp : detox_clamp_rc on a slow ramp, fast edges and at DC
* ============================================================================
* clamp_ramp.sp : rail clamp on a slow ramp, fast edges and at DC
* ============================================================================

* ---------------------------------------------------------------- options
.options gmin=1e-15 abstol=1e-15

* ---------------------------------------------------------------- supplies
Vramp ramp 0 pwl(0 0 1m 3.3)
Vedge edge 0 pwl(0 0 10n 3.3)
Vpair pair 0 pwl(0 0 10n 3.3 2u 3.3 2.01u 0 2.5u 0 2.51u 3.3)
Vleak leak 0 {vdd}
Vio   io   0 {vdd}

* ---------------------------------------------------------------- clamps
* One copy for each analysis, so that no source is altered between them
Xramp ramp 0 io 0 detox_clamp_rc
Xedge edge 0 io 0 detox_clamp_rc
Xpair pair 0 io 0 detox_clamp_rc
Xleak leak 0 io 0 detox_clamp_rc

* ---------------------------------------------------------------- reference device
* The clamp device of cells/clamp_rc.spice alone, with 3.3 V on its drain. Its
* gate voltage at 1 mA marks the end of the clamp device's on-time, because the
* cell current also holds the driver's crowbar current near the switching point.
* Keep its size equal to XMC.
Vrefd refd 0 3.3
Vrefg refg 0 0
Xref refd refg 0 0 sg13_hv_nmos w=336u l=0.45u ng=24

.control

* ---------------------------------------------------------------- DC leakage
op
let leakage_na = -i(vleak) * 1e9
echo "leakage_na = $&leakage_na"

* ---------------------------------------------------------------- gate at 1 mA
dc vrefg 0 3.3 1m
let iref = -i(vrefd)
meas dc gate_1ma find v(refg) when iref=1m rise=1
* A variable, because the next analysis leaves the DC plot behind
set gate_level = $&gate_1ma
echo "gate_1ma_v = $gate_level"

* ---------------------------------------------------------------- fast edge
tran 5n 4u 0 5n
let iedge = -i(vedge)
meas tran edge_current find iedge at=20n
meas tran edge_off when iedge=1m fall=last
meas tran edge_end find iedge at=4u
meas tran gate_off when v(xedge.gate)=$gate_level fall=last
meas tran gate_end find v(xedge.gate) at=4u
let ipair = -i(vpair)
meas tran pair_current find ipair at=2.52u

* A clamp still on at the end would leave fall=last on an earlier crossing,
* so the run is voided instead
if edge_end >= 1m
  echo "Error: clamp current still above 1 mA at the end of the edge run"
end
if gate_end >= $gate_level
  echo "Error: clamp gate still above its 1 mA level at the end of the edge run"
end
let fast_current_ma = edge_current * 1e3
let on_time_us = gate_off * 1e6
let cell_on_time_us = edge_off * 1e6
echo "fast_current_ma = $&fast_current_ma"
echo "on_time_us = $&on_time_us"
echo "cell_on_time_us = $&cell_on_time_us"

* Second edge: the pair's vdd falls at 2 us and rises again 0.5 us later, while
* rc would still be high without the reset diode
let second_edge_ma = pair_current * 1e3
echo "second_edge_ma = $&second_edge_ma"

* ---------------------------------------------------------------- slow ramp
tran 1u 1m 0 1u
let iramp = -i(vramp)
meas tran ramp_peak max iramp
let slow_peak_ua = ramp_peak * 1e6
echo "slow_peak_ua = $&slow_peak_ua"
.endc
.end
