clamp_ramp.sp : detox_clamp_rc on a slow ramp, a fast edge and at DC
* ============================================================================
* clamp_ramp.sp : rail clamp on a slow ramp, a fast edge and at DC
* ============================================================================

* ---------------------------------------------------------------- options
.options gmin=1e-15 abstol=1e-15

* ---------------------------------------------------------------- supplies
Vramp ramp 0 pwl(0 0 1m 3.3)
Vedge edge 0 pwl(0 0 10n 3.3)
Vleak leak 0 {vdd}
Vio   io   0 {vdd}

* ---------------------------------------------------------------- clamps
* One copy for each analysis, so that no source is altered between them
Xramp ramp 0 io 0 detox_clamp_rc
Xedge edge 0 io 0 detox_clamp_rc
Xleak leak 0 io 0 detox_clamp_rc

.control

* ---------------------------------------------------------------- DC leakage
op
let leakage_na = -i(vleak) * 1e9
echo "leakage_na = $&leakage_na"

* ---------------------------------------------------------------- fast edge
tran 5n 4u 0 5n
let iedge = -i(vedge)
meas tran edge_current find iedge at=20n
meas tran edge_off when iedge=1m fall=last
meas tran edge_end find iedge at=4u

* A clamp still on at the end would leave fall=last on an earlier crossing,
* so the run is voided instead
if edge_end >= 1m
  echo "Error: clamp current still above 1 mA at the end of the edge run"
end
let fast_current_ma = edge_current * 1e3
let on_time_us = edge_off * 1e6
echo "fast_current_ma = $&fast_current_ma"
echo "on_time_us = $&on_time_us"

* ---------------------------------------------------------------- slow ramp
tran 1u 1m 0 1u
let iramp = -i(vramp)
meas tran ramp_peak max iramp
let slow_peak_ua = ramp_peak * 1e6
echo "slow_peak_ua = $&slow_peak_ua"
.endc
.end
