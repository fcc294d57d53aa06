bitlatch: set delay into the coarse arrays' switch inputs, and the cases that must not set

.param tstep=100p

* supplies and references
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.45
vvrefn vrefn 0 0.35
vtop top 0 0.9
vss vss 0 0

* rail inverter as in sacmp and sacmp_p (M11, M25): 4 um PMOS, 1 um NMOS
.subckt rail_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* StrongARM outputs: high in reset, fall on a decision. In a tie both stay part-way
* down, here a slow ramp from 17 to 29 ns and two held levels.
vsa_p sa_p 0 pwl(0 {vdd} 6n {vdd} {6n+tstep} 0 7.5n 0 {7.5n+tstep} {vdd}
+ 17n {vdd} 29n 0 31n 0 {31n+tstep} {vdd}
+ 33n {vdd} {33n+tstep} {0.5*vdd} 35n {0.5*vdd} {35n+tstep} {vdd}
+ 37n {vdd} {37n+tstep} {0.55*vdd} 39n {0.55*vdd} {39n+tstep} {vdd}
+ 42n {vdd} {42n+tstep} 0 44n 0 {44n+tstep} {vdd}
+ 66n {vdd} {66n+tstep} 0 68n 0 {68n+tstep} {vdd})
vsa_n sa_n 0 pwl(0 {vdd} 8.5n {vdd} {8.5n+tstep} 0 10n 0 {10n+tstep} {vdd}
+ 17n {vdd} 29n 0 31n 0 {31n+tstep} {vdd}
+ 33n {vdd} {33n+tstep} {0.5*vdd} 35n {0.5*vdd} {35n+tstep} {vdd}
+ 37n {vdd} {37n+tstep} {0.55*vdd} 39n {0.55*vdd} {39n+tstep} {vdd}
+ 52n {vdd} {52n+tstep} 0 54n 0 {54n+tstep} {vdd}
+ 62n {vdd} {62n+tstep} 0 64n 0 {64n+tstep} {vdd})
xrail_p sa_p dp vdd vss rail_inv
xrail_n sa_n dn vdd vss rail_inv

* controller side: bit 5's pointer, the clear and two of the three tie forces
* Every pointer pulses once during the first clear, as it does each conversion,
* which leaves the set stacks discharged for the cases that follow.
vptr5 ptr5 0 pwl(0 0 1n 0 {1n+tstep} {vdd} 3n {vdd} {3n+tstep} 0
+ 15n 0 {15n+tstep} {vdd} 78n {vdd} {78n+tstep} 0 84n 0 {84n+tstep} {vdd} 90n {vdd} {90n+tstep} 0)
vclr clr 0 pwl(0 {vdd} 4n {vdd} {4n+tstep} 0 56n 0 {56n+tstep} {vdd} 58n {vdd} {58n+tstep} 0
+ 70n 0 {70n+tstep} {vdd} 72n {vdd} {72n+tstep} 0 80n 0 {80n+tstep} {vdd} 82n {vdd} {82n+tstep} 0)
vtie2 tie2 0 pwl(0 0 11n 0 {11n+tstep} {vdd} 13n {vdd} {13n+tstep} 0 48n 0 {48n+tstep} {vdd} 50n {vdd} {50n+tstep} 0
+ 74n 0 {74n+tstep} {vdd} 76n {vdd} {76n+tstep} 0)
vtie1 tie1 0 pwl(0 0 86n 0 {86n+tstep} {vdd} 88n {vdd} {88n+tstep} 0)
vidle ptr_idle 0 pwl(0 0 1n 0 {1n+tstep} {vdd} 3n {vdd} {3n+tstep} 0)

* the coarse stage's twelve latches, wired as in adc_core; the third tie line idles low
vtie0 tie0 0 0
xu5 ptr5 dp dn vss hi_n5 clr lo_n5 hi_p5 vdd vss bitlatch
xd5 ptr5 dn dp tie2 hi_p5 clr lo_p5 hi_n5 vdd vss bitlatch
xu4 ptr_idle dp dn vss hi_n4 clr lo_n4 hi_p4 vdd vss bitlatch
xd4 ptr_idle dn dp tie1 hi_p4 clr lo_p4 hi_n4 vdd vss bitlatch
xu3 ptr_idle dp dn vss hi_n3 clr lo_n3 hi_p3 vdd vss bitlatch
xd3 ptr_idle dn dp tie0 hi_p3 clr lo_p3 hi_n3 vdd vss bitlatch
xu2 ptr_idle dp dn vss hi_n2 clr lo_n2 hi_p2 vdd vss bitlatch
xd2 ptr_idle dn dp tie2 hi_p2 clr lo_p2 hi_n2 vdd vss bitlatch
xu1 ptr_idle dp dn vss hi_n1 clr lo_n1 hi_p1 vdd vss bitlatch
xd1 ptr_idle dn dp tie1 hi_p1 clr lo_p1 hi_n1 vdd vss bitlatch
xu0 ptr_idle dp dn vss lsb_n clr up0 lsb_p vdd vss bitlatch
xd0 ptr_idle dn dp tie0 lsb_p clr down0 lsb_n vdd vss bitlatch

* both coarse arrays as the latches' load
xarr_p top hi_p5 hi_p4 hi_p3 hi_p2 hi_p1 lo_p5 lo_p4 lo_p3 lo_p2 lo_p1 lsb_p vdd vrefp vrefn vdd vss cdac6
xarr_n top hi_n5 hi_n4 hi_n3 hi_n2 hi_n1 lo_n5 lo_n4 lo_n3 lo_n2 lo_n1 lsb_n vdd vrefp vrefn vdd vss cdac6

* wire loads, estimates as in adc_core
cw_dp dp 0 25f
cw_dn dn 0 25f
cw_hp5 hi_p5 0 10f
cw_hp4 hi_p4 0 10f
cw_hp3 hi_p3 0 10f
cw_hp2 hi_p2 0 10f
cw_hp1 hi_p1 0 10f
cw_lp5 lo_p5 0 10f
cw_lp4 lo_p4 0 10f
cw_lp3 lo_p3 0 10f
cw_lp2 lo_p2 0 10f
cw_lp1 lo_p1 0 10f
cw_hn5 hi_n5 0 10f
cw_hn4 hi_n4 0 10f
cw_hn3 hi_n3 0 10f
cw_hn2 hi_n2 0 10f
cw_hn1 hi_n1 0 10f
cw_ln5 lo_n5 0 10f
cw_ln4 lo_n4 0 10f
cw_ln3 lo_n3 0 10f
cw_ln2 lo_n2 0 10f
cw_ln1 lo_n1 0 10f
cw_lsp lsb_p 0 10f
cw_lsn lsb_n 0 10f

.control
set num_threads=1
save vdd dp dn ptr5 clr tie1 tie2 hi_p5 hi_n5 lo_p5 lo_n5 lo_p4 lo_n4 lo_p3 lo_n3 lo_p2 lo_n2 lo_p1 lo_n1
+ up0 down0 lsb_p lsb_n
tran 10p 92n

let vsup = v(vdd)[0]
let half = vsup / 2
let low = vsup / 4
let high = 3 * vsup / 4
let failed = 0
let false_sets = 0
let missed_sets = 0
let clear_failures = 0

* No set while the pointer is low (rails and tie forces 5 to 15 ns) or while both rails
* rise together or sit part-way up (17 to 41 ns); a latch counts as set once q passes a quarter supply.
foreach q lo_n5 lo_p5 lo_n4 lo_p4 lo_n3 lo_p3 lo_n2 lo_p2 lo_n1 lo_p1 up0 down0
  let qmax = 99
  meas tran qmax max v($q) from=5n to=41n
  if qmax > 90
    let failed = failed + 1
  end
  if qmax > low
    let false_sets = false_sets + 1
  end
end

* the rail levels of the held tie cases
let vrail = -1
meas tran vrail find v(dp) at=34.9n
echo "tie held at 34.9 ns: both rails at $&vrail V"
let vrail = -1
meas tran vrail find v(dp) at=38.9n
echo "tie held at 38.9 ns: both rails at $&vrail V"

* Bits 4 to 0 are not pointed at again and must stay clear throughout.
foreach q lo_n4 lo_p4 lo_n3 lo_p3 lo_n2 lo_p2 lo_n1 lo_p1 up0 down0
  let qmax = 99
  meas tran qmax max v($q) from=41n to=92n
  if qmax > low
    let false_sets = false_sets + 1
  end
end

* up decision at 42 ns sets the up latch; the down latch then ignores its tie force
* (48 ns) and its own rail (52 ns)
let trail = -1
let tq = -1
let tqb = -1
meas tran trail when v(dp)=$&half rise=1 td=41n
meas tran tq when v(lo_n5)=$&half rise=1 td=41n
meas tran tqb when v(hi_p5)=$&half fall=1 td=41n
if trail < 0 or tq < 0 or tqb < 0
  let failed = failed + 1
  let delay_up = -1
else
  let delay_up = 1e9 * (max(tq, tqb) - trail)
end
let qset = -1
let qother = 99
meas tran qset find v(lo_n5) at=55n
meas tran qother max v(lo_p5) from=41n to=56n
if qset < high
  let missed_sets = missed_sets + 1
end
if qother > low
  let false_sets = false_sets + 1
end

* clear at 56 ns, then the down decision at 62 ns; the up latch ignores its rail at 66 ns
let qclr = 99
meas tran qclr find v(lo_n5) at=60n
if qclr > low
  let clear_failures = clear_failures + 1
end
let trail = -1
let tq = -1
let tqb = -1
meas tran trail when v(dn)=$&half rise=1 td=61n
meas tran tq when v(lo_p5)=$&half rise=1 td=61n
meas tran tqb when v(hi_n5)=$&half fall=1 td=61n
if trail < 0 or tq < 0 or tqb < 0
  let failed = failed + 1
  let delay_down = -1
else
  let delay_down = 1e9 * (max(tq, tqb) - trail)
end
let qset = -1
let qother = 99
meas tran qset find v(lo_p5) at=69n
meas tran qother max v(lo_n5) from=61n to=70n
if qset < high
  let missed_sets = missed_sets + 1
end
if qother > low
  let false_sets = false_sets + 1
end

* clear at 70 ns; bit 5's tie force at 74 ns sets its down latch
let qclr = 99
meas tran qclr find v(lo_p5) at=73n
if qclr > low
  let clear_failures = clear_failures + 1
end
let qset = -1
let qother = 99
meas tran qset find v(lo_p5) at=79n
meas tran qother max v(lo_n5) from=73n to=80n
if qset < high
  let missed_sets = missed_sets + 1
end
if qother > low
  let false_sets = false_sets + 1
end

* clear at 80 ns; the tie force of another line at 86 ns leaves bit 5 alone
let qclr = 99
meas tran qclr find v(lo_p5) at=83n
if qclr > low
  let clear_failures = clear_failures + 1
end
let qmax = 99
meas tran qmax max v(lo_p5) from=83n to=92n
if qmax > low
  let false_sets = false_sets + 1
end

echo "false_sets = $&false_sets"
echo "missed_sets = $&missed_sets"
echo "clear_failures = $&clear_failures"
if failed > 0
  echo "error: $&failed measurements failed, no delay printed"
else
  let delay = max(delay_up, delay_down)
  echo "delay_up_ns = $&delay_up"
  echo "delay_down_ns = $&delay_down"
  echo "delay_ns = $&delay"
end
.endc
.end
