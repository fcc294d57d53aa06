bitlatch: set delay into the coarse arrays' switch inputs, the cases that must not set, and a resetting rail against the next pointer

.param tstep=100p

* supplies and references
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.45
vvrefn vrefn 0 0.35
vtop top 0 0.9
vss vss 0 0

* rail inverter as in sacmp (M11, M12): 4 um PMOS, 1 um NMOS
.subckt rail_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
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
xu5 ptr5 dp dn vss hi_n5 clr lo_n5 hi_p5 rd_u5 vdd vss bitlatch
xd5 ptr5 dn dp tie2 hi_p5 clr lo_p5 hi_n5 rd_d5 vdd vss bitlatch
xu4 ptr_idle dp dn vss hi_n4 clr lo_n4 hi_p4 rd_u4 vdd vss bitlatch
xd4 ptr_idle dn dp tie1 hi_p4 clr lo_p4 hi_n4 rd_d4 vdd vss bitlatch
xu3 ptr_idle dp dn vss hi_n3 clr lo_n3 hi_p3 rd_u3 vdd vss bitlatch
xd3 ptr_idle dn dp tie0 hi_p3 clr lo_p3 hi_n3 rd_d3 vdd vss bitlatch
xu2 ptr_idle dp dn vss hi_n2 clr lo_n2 hi_p2 rd_u2 vdd vss bitlatch
xd2 ptr_idle dn dp tie2 hi_p2 clr lo_p2 hi_n2 rd_d2 vdd vss bitlatch
xu1 ptr_idle dp dn vss hi_n1 clr lo_n1 hi_p1 rd_u1 vdd vss bitlatch
xd1 ptr_idle dn dp tie1 hi_p1 clr lo_p1 hi_n1 rd_d1 vdd vss bitlatch
xu0 ptr_idle dp dn vss lsb_n clr up0 lsb_p rd_u0 vdd vss bitlatch
xd0 ptr_idle dn dp tie0 lsb_p clr down0 lsb_n rd_d0 vdd vss bitlatch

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
cw_rd5 rd_u5 0 30f
cw_rd4 rd_u4 0 30f
cw_rd3 rd_u3 0 30f
cw_rd2 rd_u2 0 30f
cw_rd1 rd_u1 0 30f
cw_rd0 rd_u0 0 30f

* Race of a resetting rail against the next pointer. Bit 5 of a second pair of rails
* decides up at 17.5 ns and clk_bit falls at the pin at 20 ns. The rail then falls as
* sacmp_p's dp did at ff_hot in a deck of its own (through half the supply at 0.36 ns
* and 0.3 V at 0.39 ns, 0.03 ns later than the comparator below), while bit 4's
* pointer rises through half the supply at 20.70 ns, the earliest routed controller
* output at ff_100C_1v95, with the 100 ps edge of adc_steps' bridges. The times are
* ff_hot's at every corner, so tt and ss_cold run the same race on slower latches.
.param tedge=20n
vrace_p rp 0 pwl(0 0 {tedge-2.5n} 0 {tedge-2.4n} {vdd}
+ {tedge+0.310n} {0.95*vdd} {tedge+0.337n} {0.75*vdd} {tedge+0.360n} {0.5*vdd}
+ {tedge+0.382n} {0.25*vdd} {tedge+0.392n} 0.3 {tedge+0.409n} 0.1 {tedge+0.431n} 0.02 {tedge+0.5n} 0)
vrace_n rn 0 0
vrptr5 rptr5 0 pwl(0 0 1n 0 {1n+tstep} {vdd} 3n {vdd} {3n+tstep} 0 15n 0 {15n+tstep} {vdd})
vrptr4 rptr4 0 pwl(0 0 1n 0 {1n+tstep} {vdd} 3n {vdd} {3n+tstep} 0
+ {tedge+0.65n} 0 {tedge+0.75n} {vdd})
xru5 rptr5 rp rn vss rd5b clr ru5 ru5b rrd_u5 vdd vss bitlatch
xrd5 rptr5 rn rp vss ru5b clr rd5 rd5b rrd_d5 vdd vss bitlatch
xru4 rptr4 rp rn vss rd4b clr ru4 ru4b rrd_u4 vdd vss bitlatch
xrd4 rptr4 rn rp vss ru4b clr rd4 rd4b rrd_d4 vdd vss bitlatch
* wire and a switch driver's input (0.84 and 0.42 um) on q and qb, estimates
cr_u5 ru5 0 13f
cr_u5b ru5b 0 13f
cr_d5 rd5 0 13f
cr_d5b rd5b 0 13f
cr_u4 ru4 0 13f
cr_u4b ru4b 0 13f
cr_d4 rd4 0 13f
cr_d4b rd4b 0 13f
cr_rd5 rrd_u5 0 30f
cr_rd4 rrd_u4 0 30f

* The fine comparator whose rail the race copies: clk_bit through the core's clock
* buffer and strobe gate, as in adc_core, and twelve bit latches with 25 fF of wire
* on each rail. It strobes twice (up, then down) and then idles.
.subckt core_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends core_inv

.subckt core_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xna y a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xnb mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends core_nand2

.subckt core_clock_gate en clk clk_late clk_late_b strobe vdd vss
xin_n held clk_late_b en vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xin_p held clk_late en vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xhold1 held held_b vdd vss core_inv
xhold2 held_b back vdd vss core_inv
xfb_n held clk_late back vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xfb_p held clk_late_b back vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xand clk held strobe_b vdd vss core_nand2 wn=1.68 wp=1.68
xout strobe_b strobe vdd vss core_inv wn=2 wp=4
.ends core_clock_gate

vclk_bit clk_bit 0 pwl(0 0 2n 0 {2n+tstep} {vdd} 5.125n {vdd} {5.125n+tstep} 0
+ 8.25n 0 {8.25n+tstep} {vdd} 11.375n {vdd} {11.375n+tstep} 0)
vstb stb 0 {vdd}
xclk1 clk_bit clk_bit_b vdd vss core_inv wn=0.84 wp=1.68
xclk2 clk_bit_b clk_buf vdd vss core_inv wn=2 wp=4
xlate1 clk_buf clk_buf_b vdd vss core_inv
xlate2 clk_buf_b clk_late vdd vss core_inv
xlate3 clk_late clk_late_b vdd vss core_inv
xgate_c stb clk_buf clk_late clk_late_b strobe_c vdd vss core_clock_gate
xgate_a stb clk_buf clk_late clk_late_b strobe_a vdd vss core_clock_gate
xgate_b stb clk_buf clk_late clk_late_b strobe_b vdd vss core_clock_gate
cw_clk clk_buf 0 30f
cw_stc strobe_c 0 15f
cw_sta strobe_a 0 15f
cw_stb strobe_b 0 15f

vfine_p fine_p 0 pwl(0 0.725 7n 0.725 7.1n 0.715)
vfine_n fine_n 0 pwl(0 0.715 7n 0.715 7.1n 0.725)
xcmp fine_p fine_n strobe_a out_p out_n cdp cdn vdd vss sacmp_p
cw_outp out_p 0 5f
cw_outn out_n 0 5f

vcclr cclr 0 {vdd}
vcptr cptr 0 0
xcu5 cptr cdp cdn vss cd5b cclr cu5 cu5b crd_u5 vdd vss bitlatch
xcd5 cptr cdn cdp vss cu5b cclr cd5 cd5b crd_d5 vdd vss bitlatch
xcu4 cptr cdp cdn vss cd4b cclr cu4 cu4b crd_u4 vdd vss bitlatch
xcd4 cptr cdn cdp vss cu4b cclr cd4 cd4b crd_d4 vdd vss bitlatch
xcu3 cptr cdp cdn vss cd3b cclr cu3 cu3b crd_u3 vdd vss bitlatch
xcd3 cptr cdn cdp vss cu3b cclr cd3 cd3b crd_d3 vdd vss bitlatch
xcu2 cptr cdp cdn vss cd2b cclr cu2 cu2b crd_u2 vdd vss bitlatch
xcd2 cptr cdn cdp vss cu2b cclr cd2 cd2b crd_d2 vdd vss bitlatch
xcu1 cptr cdp cdn vss cd1b cclr cu1 cu1b crd_u1 vdd vss bitlatch
xcd1 cptr cdn cdp vss cu1b cclr cd1 cd1b crd_d1 vdd vss bitlatch
xcu0 cptr cdp cdn vss cd0b cclr cu0 cu0b crd_u0 vdd vss bitlatch
xcd0 cptr cdn cdp vss cu0b cclr cd0 cd0b crd_d0 vdd vss bitlatch
cw_cdp cdp 0 25f
cw_cdn cdn 0 25f
cw_crd5 crd_u5 0 30f
cw_crd4 crd_u4 0 30f
cw_crd3 crd_u3 0 30f
cw_crd2 crd_u2 0 30f
cw_crd1 crd_u1 0 30f
cw_crd0 crd_u0 0 30f

.control
set num_threads=1
save vdd dp dn ptr5 clr tie1 tie2 hi_p5 hi_n5 lo_p5 lo_n5 lo_p4 lo_n4 lo_p3 lo_n3 lo_p2 lo_n2 lo_p1 lo_n1
+ up0 down0 lsb_p lsb_n rp rptr4 ru5 rd5 ru4 rd4 xru4.x clk_bit cdp cdn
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


* The race: bit 5's up latch must have set on its rail, and bit 4's pair must stay
* clear while the rail falls and bit 4's pointer rises.
let qset = -1
meas tran qset find v(ru5) at=20n
if qset < high
  let missed_sets = missed_sets + 1
end
let qother = 99
meas tran qother max v(rd5) from=15n to=25n
if qother > low
  let false_sets = false_sets + 1
end
foreach q ru4 rd4
  let qmax = 99
  meas tran qmax max v($q) from=20n to=25n
  if qmax > low
    let false_sets = false_sets + 1
  end
end
let xmin = -1
let toff = -1
let tptr = -1
meas tran xmin min v(xru4.x) from=20n to=25n
meas tran toff when v(rp)=0.3 fall=1 td=20n
meas tran tptr when v(rptr4)=0.4 rise=1 td=20n
if toff < 0 or tptr < 0
  let failed = failed + 1
end
let race_margin_ns = 1e9 * (tptr - toff)
echo "race: rail below 0.3 V $&race_margin_ns ns before the pointer passes 0.4 V, bit 4's x down to $&xmin V"

* The comparator's rails: latest fall through half the supply and through 0.3 V after
* clk_bit falls at the pin (the up decision falls on dp, the down decision on dn).
let tpin1 = -1
let tpin2 = -1
meas tran tpin1 when v(clk_bit)=$&half fall=1
meas tran tpin2 when v(clk_bit)=$&half fall=2
let th1 = -1
let to1 = -1
let th2 = -1
let to2 = -1
meas tran th1 when v(cdp)=$&half fall=1 td=$&tpin1
meas tran to1 when v(cdp)=0.3 fall=1 td=$&tpin1
meas tran th2 when v(cdn)=$&half fall=1 td=$&tpin2
meas tran to2 when v(cdn)=0.3 fall=1 td=$&tpin2
if tpin1 < 0 or tpin2 < 0 or th1 < 0 or to1 < 0 or th2 < 0 or to2 < 0
  let failed = failed + 1
  let rail_half = -1
  let rail_off = -1
else
  let rail_half = 1e9 * max(th1 - tpin1, th2 - tpin2)
  let rail_off = 1e9 * max(to1 - tpin1, to2 - tpin2)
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
  echo "rail_half_ns = $&rail_half"
  echo "rail_off_ns = $&rail_off"
end
.endc
.end
