clock_energy.sp : detox_dfrbp_1 clock edges in one transient
* ============================================================================
* clock_energy.sp : flip-flop energy of clock edges, one continuous run
* ============================================================================

* The runner (scripts/clock_energy.rs) puts the corner's models and .param vdd
* ahead of this deck and includes the extracted detox_dfrbp_1. Every edge is
* 0.1 ns from 20% to 80%, a ramp of 166.667 ps, and Q and Q_N carry 8 fF,
* which are points of the Liberty tables.

* ---------------------------------------------------------------- supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* ---------------------------------------------------------------- stimulus
* Clear released at 0.5 ns. Data high until 14 ns, then low.
* CLK edges, each followed by 2.5 ns of quiet:
*   e1  2 ns  rise  Q 0 to 1     e5 17 ns  rise  Q 1 to 0
*   e2  5 ns  fall  D = Q = 1    e6 20 ns  fall  D = Q = 0
*   e3  8 ns  rise  D = Q = 1    e7 23 ns  rise  D = Q = 0
*   e4 11 ns  fall  D = Q = 1    e8 26 ns  fall  D = Q = 0
Vrb rb  0 pwl(0 0 0.5n 0 0.666667n {vdd})
Vd  d   0 pwl(0 {vdd} 14n {vdd} 14.166667n 0)
Vck clk 0 pwl(0 0
+ 2n 0        2.166667n {vdd}   5n {vdd}   5.166667n 0
+ 8n 0        8.166667n {vdd}  11n {vdd}  11.166667n 0
+ 17n 0      17.166667n {vdd}  20n {vdd}  20.166667n 0
+ 23n 0      23.166667n {vdd}  26n {vdd}  26.166667n 0)

* ---------------------------------------------------------------- flip-flop
Xdut clk d rb q qn vdd vss detox_dfrbp_1
Cq  q  0 8f
Cqn qn 0 8f

.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17
.control
tran 1p 29n 0 10p

* Energy of each window from VDD, less the leakage of the quiet 0.4 ns before it
meas tran supply find v(vdd) at=1n
foreach edge 2 5 8 11 17 20 23 26
  let start = $edge * 1e-9
  let stop = start + 2.5e-9
  let quiet = start - 0.5e-9
  let before = start - 0.1e-9
  meas tran charge integ i(vvdd) from=$&start to=$&stop
  meas tran leak avg i(vvdd) from=$&quiet to=$&before
  let energy_pj = -supply * (charge - leak * (stop - start)) * 1e12
  echo "@@ energy $edge $&energy_pj"
end

* Q before and after the edges that move it, and through those that must not
meas tran q_before_e1 find v(q) at=1.9n
meas tran q_after_e1 find v(q) at=4.5n
meas tran q_max_e2_e4 max v(q) from=4.5n to=13.5n
meas tran q_min_e2_e4 min v(q) from=4.5n to=13.5n
meas tran q_after_e5 find v(q) at=19.5n
meas tran q_max_e6_e8 max v(q) from=19.5n to=28.5n
echo "@@ level q_before_e1 $&q_before_e1"
echo "@@ level q_after_e1 $&q_after_e1"
echo "@@ level q_max_e2_e4 $&q_max_e2_e4"
echo "@@ level q_min_e2_e4 $&q_min_e2_e4"
echo "@@ level q_after_e5 $&q_after_e5"
echo "@@ level q_max_e6_e8 $&q_max_e6_e8"
quit
.endc
.end
