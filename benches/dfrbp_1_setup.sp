* ============================================================================
* dfrbp_1_setup.sp : setup with D rising into a flop that stored a 0
* ============================================================================

* The runner (scripts/dfrbp_1_setup.py) writes the title, the corner's header,
* the cells and .param tau ahead of this body. tau is the Liberty's
* setup_rising rise_constraint at D and CLK slews of 2 ns, widened by 5% or
* 2 ps. A 2 ns slew from 20% to 80% is a ramp of 3.333 ns from rail to rail.

.param ramp = 3.333333n
.param edge = 12n

* ---------------------------------------------------------------- supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* ---------------------------------------------------------------- stimulus
* RESET_B stays high. A first CLK pulse from 2 to 4 ns with 0.1 ns edges stores
* D = 0, as any cycle that stored a 0 does. The measured CLK edge has its 50%
* point at 12 ns, and D's 50% point lies tau ahead of it.
Vrb rb  0 {vdd}
Vck clk 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 {edge - ramp / 2} 0 {edge + ramp / 2} {vdd})
Vd  d   0 pwl(0 0 {edge - tau - ramp / 2} 0 {edge - tau + ramp / 2} {vdd})

* ---------------------------------------------------------------- flip-flop
Xdut clk d rb q qn vdd vss detox_dfrbp_1
Cq  q  0 1f
Cqn qn 0 1f

.options method=gear reltol=1e-4
.control
tran 1p 17n 0 10p

* Q before the edge proves the stored 0, Q at the end the capture
meas tran q_before find v(q) at=10n
meas tran q_end find v(q) at=17n
echo "@@ q_before $&q_before"
echo "@@ q_end $&q_end"
quit
.endc
