held state leakage, 3.3 V master-slave flip-flop
* ============================================================================
* held_state_leakage.sp : flip-flop standby current, transient end against DC
* ============================================================================

* ---------------------------------------------------------------- models
.lib cornerMOShv.lib mos_tt
.options abstol=1e-15 gmin=1e-15
.temp 25

* Final transient voltages, filled in by alterparam before the op
.param ns_clkn=0 ns_p1=0 ns_n1=0 ns_ma=0 ns_mb=0 ns_p2=0 ns_n2=0 ns_n2r=0
.param ns_p3=0   ns_n3=0 ns_sa=0 ns_q=0  ns_p4=0 ns_n4=0 ns_n4r=0

* ---------------------------------------------------------------- stimulus
VDD  vdd  0  3.3
VD   d    0  dc 3.3
VCK  clk  0  dc 0    pwl(0 0 5n 0 5.1n 3.3 10n 3.3 10.1n 0)
VRB  rb   0  dc 3.3  pwl(0 0 2n 0 2.1n 3.3)

* ---------------------------------------------------------------- flip-flop
* clock inverter
XNC  clkn clk  0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1
XPC  clkn clk  vdd  vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1

* master input, open at clk=0
XP1A p1   d    vdd  vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XP1B ma   clk  p1   vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XN1B ma   clkn n1   0    sg13_hv_nmos w=0.75u l=0.45u ng=1
XN1A n1   d    0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1

* master inverter
XNM  mb   ma   0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1
XPM  mb   ma   vdd  vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1

* master feedback nand, on at clk=1
XP2A p2   mb   vdd  vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XP2R p2   rb   vdd  vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XP2B ma   clkn p2   vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XN2B ma   clk  n2   0    sg13_hv_nmos w=0.75u l=0.45u ng=1
XN2A n2   mb   n2r  0    sg13_hv_nmos w=0.75u l=0.45u ng=1
XN2R n2r  rb   0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1

* slave input, open at clk=1
XP3A p3   mb   vdd  vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XP3B sa   clkn p3   vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XN3B sa   clk  n3   0    sg13_hv_nmos w=0.75u l=0.45u ng=1
XN3A n3   mb   0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1

* slave inverter
XNS  q    sa   0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1
XPS  q    sa   vdd  vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1

* slave feedback nand, on at clk=0
XP4A p4   q    vdd  vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XP4R p4   rb   vdd  vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XP4B sa   clk  p4   vdd  sg13_hv_pmos w=1.8u  l=0.45u ng=1
XN4B sa   clkn n4   0    sg13_hv_nmos w=0.75u l=0.45u ng=1
XN4A n4   q    n4r  0    sg13_hv_nmos w=0.75u l=0.45u ng=1
XN4R n4r  rb   0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1

.nodeset v(clkn)={ns_clkn} v(p1)={ns_p1} v(n1)={ns_n1} v(ma)={ns_ma}
+ v(mb)={ns_mb} v(p2)={ns_p2} v(n2)={ns_n2} v(n2r)={ns_n2r} v(p3)={ns_p3}
+ v(n3)={ns_n3} v(sa)={ns_sa} v(q)={ns_q} v(p4)={ns_p4} v(n4)={ns_n4}
+ v(n4r)={ns_n4r}

* ---------------------------------------------------------------- runs
.control
set num_threads=1

* write q=1, trapezoidal
tran 10p 20n
let idd = -i(vdd)
meas tran idd_trap_20n find idd at=20n

* Trapezoidal integration rings from step to step at tens of nA here, so the
* write is repeated with gear before the end voltages are taken.
option method=gear
tran 10p 20n
let idd = -i(vdd)
meas tran idd_gear_20n find idd at=20n
foreach node p1 p2 p3 p4 q
  meas tran {$node}_tran find v($node) at=20n
end

* end voltages to nodeset
foreach node clkn p1 n1 ma mb p2 n2 n2r p3 n3 sa q p4 n4 n4r
  let final = v($node)[length(time)-1]
  alterparam ns_$node = $&final
end
reset

* standby operating point
op
let idd_op = -i(vdd)
let p1_op  = v(p1)
let p2_op  = v(p2)
let p3_op  = v(p3)
let p4_op  = v(p4)
let q_op   = v(q)
print idd_op p1_op p2_op p3_op p4_op q_op

* long hold, tstep 1m is also the largest step
option method=gear
tran 1m 1
let idd = -i(vdd)
foreach t 1u 10u 100u 1m 10m 100m 1
  meas tran idd_hold_$t find idd at=$t
end
foreach t 1m 10m 100m
  meas tran p2_hold_$t find v(p2) at=$t
  meas tran p3_hold_$t find v(p3) at=$t
end
.endc

.end
