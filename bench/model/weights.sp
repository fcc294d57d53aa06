model_weights: capacitance of every array control and of each whole plate, with the core's loads

* Every plate is held by its own source while one control at a time moves its
* capacitors from vrefn to vrefp. The charge a holder returns over that step is
* the control's capacitance times vrefp - vrefn. A 10 mV step of every holder
* at the end gives each plate's whole capacitance: array, sampling switch,
* comparator, amplifier and wiring, as the core connects them.

.param vstep=10m vcm_coarse=0.88 vcm_fine=0.64

* supplies and references
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.45
vvrefn vrefn 0 0.35
vvrefa vrefa 0 1.45
vvcm vcm 0 0.9

* plate holders
vtop_p top_p 0 pwl(0 {vcm_coarse} 265n {vcm_coarse} 266n {vcm_coarse+vstep})
vtop_n top_n 0 pwl(0 {vcm_coarse} 265n {vcm_coarse} 266n {vcm_coarse+vstep})
vfa_p fa_p 0 pwl(0 {vcm_fine} 265n {vcm_fine} 266n {vcm_fine+vstep})
vfa_n fa_n 0 pwl(0 {vcm_fine} 265n {vcm_fine} 266n {vcm_fine+vstep})
vfb_p fb_p 0 pwl(0 {vcm_fine} 265n {vcm_fine} 266n {vcm_fine+vstep})
vfb_n fb_n 0 pwl(0 {vcm_fine} 265n {vcm_fine} 266n {vcm_fine+vstep})

* charge meters: each holder's current into 1 pF, so v(q_PLATE) is its charge
* over 1 pF; the 1 Tohm gives the node a DC path and leaks 3e-7 of it in the run
fq_top_p 0 q_top_p vtop_p 1
cq_top_p q_top_p 0 1p
rq_top_p q_top_p 0 1e12
fq_top_n 0 q_top_n vtop_n 1
cq_top_n q_top_n 0 1p
rq_top_n q_top_n 0 1e12
fq_fa_p 0 q_fa_p vfa_p 1
cq_fa_p q_fa_p 0 1p
rq_fa_p q_fa_p 0 1e12
fq_fa_n 0 q_fa_n vfa_n 1
cq_fa_n q_fa_n 0 1p
rq_fa_n q_fa_n 0 1e12
fq_fb_p 0 q_fb_p vfb_p 1
cq_fb_p q_fb_p 0 1p
rq_fb_p q_fb_p 0 1e12
fq_fb_n 0 q_fb_n vfb_n 1
cq_fb_n q_fb_n 0 1p
rq_fb_n q_fb_n 0 1e12

* controls rising one by one every 20 ns, shared by the arrays of a stage
vc6_hi5 c6_hi5 0 pwl(0 0 20n 0 20.1n {vdd})
vc6_hi4 c6_hi4 0 pwl(0 0 40n 0 40.1n {vdd})
vc6_hi3 c6_hi3 0 pwl(0 0 60n 0 60.1n {vdd})
vc6_hi2 c6_hi2 0 pwl(0 0 80n 0 80.1n {vdd})
vc6_hi1 c6_hi1 0 pwl(0 0 100n 0 100.1n {vdd})
vc6_lo5 c6_lo5 0 pwl(0 0 120n 0 120.1n {vdd})
vc6_lo4 c6_lo4 0 pwl(0 0 140n 0 140.1n {vdd})
vc6_lo3 c6_lo3 0 pwl(0 0 160n 0 160.1n {vdd})
vc6_lo2 c6_lo2 0 pwl(0 0 180n 0 180.1n {vdd})
vc6_lo1 c6_lo1 0 pwl(0 0 200n 0 200.1n {vdd})
vc6_lsb c6_lsb 0 pwl(0 0 220n 0 220.1n {vdd})
vc6_sft c6_sft 0 pwl(0 0 240n 0 240.1n {vdd})
vc7_hi6 c7_hi6 0 pwl(0 0 20n 0 20.1n {vdd})
vc7_hi5 c7_hi5 0 pwl(0 0 40n 0 40.1n {vdd})
vc7_hi4 c7_hi4 0 pwl(0 0 60n 0 60.1n {vdd})
vc7_hi3 c7_hi3 0 pwl(0 0 80n 0 80.1n {vdd})
vc7_hi2 c7_hi2 0 pwl(0 0 100n 0 100.1n {vdd})
vc7_hi1 c7_hi1 0 pwl(0 0 120n 0 120.1n {vdd})
vc7_lo6 c7_lo6 0 pwl(0 0 140n 0 140.1n {vdd})
vc7_lo5 c7_lo5 0 pwl(0 0 160n 0 160.1n {vdd})
vc7_lo4 c7_lo4 0 pwl(0 0 180n 0 180.1n {vdd})
vc7_lo3 c7_lo3 0 pwl(0 0 200n 0 200.1n {vdd})
vc7_lo2 c7_lo2 0 pwl(0 0 220n 0 220.1n {vdd})
vc7_lo1 c7_lo1 0 pwl(0 0 240n 0 240.1n {vdd})

* sampling switches open, inputs at mid-scale through the source resistance
vin in 0 0.9
rin_p in in_p 50
rin_n in in_n 50
vsmp smp 0 0
vcal cal 0 0
xbs_p in_p top_p vcm smp cal vdd 0 bootsw
xbs_n in_n top_n vcm smp cal vdd 0 bootsw

* coarse arrays, one a side
xarr_p top_p c6_hi5 c6_hi4 c6_hi3 c6_hi2 c6_hi1 c6_lo5 c6_lo4 c6_lo3 c6_lo2 c6_lo1 c6_lsb c6_sft vrefp vrefn vdd 0 cdac6
xarr_n top_n c6_hi5 c6_hi4 c6_hi3 c6_hi2 c6_hi1 c6_lo5 c6_lo4 c6_lo3 c6_lo2 c6_lo1 c6_lsb c6_sft vrefp vrefn vdd 0 cdac6

* comparators in reset, amplifier in reset with its output switches open
vstrobe strobe 0 0
xcmp_c top_p top_n strobe ocd_p ocd_n vdd 0 sacmp
xcmp_a fa_p fa_n strobe oca_p oca_n oad_p oad_n vdd 0 sacmp_p
xcmp_b fb_p fb_n strobe ocb_p ocb_n obd_p obd_n vdd 0 sacmp_p
ven en 0 0
vrst rst 0 {vdd}
vsel sel 0 0
xamp top_p top_n fa_p fa_n fb_p fb_n en rst sel sel vrefa vdd 0 dynamp

* fine arrays a and b
xfa_p fa_p c7_hi6 c7_hi5 c7_hi4 c7_hi3 c7_hi2 c7_hi1 c7_lo6 c7_lo5 c7_lo4 c7_lo3 c7_lo2 c7_lo1 vrefp vrefn vdd 0 cdac7
xfa_n fa_n c7_hi6 c7_hi5 c7_hi4 c7_hi3 c7_hi2 c7_hi1 c7_lo6 c7_lo5 c7_lo4 c7_lo3 c7_lo2 c7_lo1 vrefp vrefn vdd 0 cdac7
xfb_p fb_p c7_hi6 c7_hi5 c7_hi4 c7_hi3 c7_hi2 c7_hi1 c7_lo6 c7_lo5 c7_lo4 c7_lo3 c7_lo2 c7_lo1 vrefp vrefn vdd 0 cdac7
xfb_n fb_n c7_hi6 c7_hi5 c7_hi4 c7_hi3 c7_hi2 c7_hi1 c7_lo6 c7_lo5 c7_lo4 c7_lo3 c7_lo2 c7_lo1 vrefp vrefn vdd 0 cdac7

* estimated wire loads of the core
cw_top_p top_p 0 40f
cw_top_n top_n 0 40f

.control
set num_threads=1
let vstep = 10m
save q_top_p q_top_n q_fa_p q_fa_n q_fb_p q_fb_n vrefp vrefn
tran 2n 290n

let vref = v(vrefp)[0] - v(vrefn)[0]
let failed = 0

* charge between the quiet points 2 ns before consecutive steps
let k = 0
foreach control hi5 hi4 hi3 hi2 hi1 lo5 lo4 lo3 lo2 lo1 lsb sft
  let t0 = (20 * (k + 1) - 2) * 1e-9
  let t1 = (20 * (k + 2) - 2) * 1e-9
  let q0 = 99
  let q1 = 99
  meas tran q0 find v(q_top_p) at=$&t0
  meas tran q1 find v(q_top_p) at=$&t1
  if q0 = 99 or q1 = 99
    echo "error: charge of top_p not measured at $control"
    let failed = 1
  end
  let c = 1p * (q1 - q0) / vref
  echo "c6p_$control = $&c"
  let k = k + 1
end
let q0 = 99
let q1 = 99
meas tran q0 find v(q_top_p) at=264n
meas tran q1 find v(q_top_p) at=284n
if q0 = 99 or q1 = 99
  echo "error: plate top_p not measured"
  let failed = 1
end
let c = -1p * (q1 - q0) / vstep
echo "c6p_total = $&c"

let k = 0
foreach control hi5 hi4 hi3 hi2 hi1 lo5 lo4 lo3 lo2 lo1 lsb sft
  let t0 = (20 * (k + 1) - 2) * 1e-9
  let t1 = (20 * (k + 2) - 2) * 1e-9
  let q0 = 99
  let q1 = 99
  meas tran q0 find v(q_top_n) at=$&t0
  meas tran q1 find v(q_top_n) at=$&t1
  if q0 = 99 or q1 = 99
    echo "error: charge of top_n not measured at $control"
    let failed = 1
  end
  let c = 1p * (q1 - q0) / vref
  echo "c6n_$control = $&c"
  let k = k + 1
end
let q0 = 99
let q1 = 99
meas tran q0 find v(q_top_n) at=264n
meas tran q1 find v(q_top_n) at=284n
if q0 = 99 or q1 = 99
  echo "error: plate top_n not measured"
  let failed = 1
end
let c = -1p * (q1 - q0) / vstep
echo "c6n_total = $&c"

let k = 0
foreach control hi6 hi5 hi4 hi3 hi2 hi1 lo6 lo5 lo4 lo3 lo2 lo1
  let t0 = (20 * (k + 1) - 2) * 1e-9
  let t1 = (20 * (k + 2) - 2) * 1e-9
  let q0 = 99
  let q1 = 99
  meas tran q0 find v(q_fa_p) at=$&t0
  meas tran q1 find v(q_fa_p) at=$&t1
  if q0 = 99 or q1 = 99
    echo "error: charge of fa_p not measured at $control"
    let failed = 1
  end
  let c = 1p * (q1 - q0) / vref
  echo "c7ap_$control = $&c"
  let k = k + 1
end
let q0 = 99
let q1 = 99
meas tran q0 find v(q_fa_p) at=264n
meas tran q1 find v(q_fa_p) at=284n
if q0 = 99 or q1 = 99
  echo "error: plate fa_p not measured"
  let failed = 1
end
let c = -1p * (q1 - q0) / vstep
echo "c7ap_total = $&c"

let k = 0
foreach control hi6 hi5 hi4 hi3 hi2 hi1 lo6 lo5 lo4 lo3 lo2 lo1
  let t0 = (20 * (k + 1) - 2) * 1e-9
  let t1 = (20 * (k + 2) - 2) * 1e-9
  let q0 = 99
  let q1 = 99
  meas tran q0 find v(q_fa_n) at=$&t0
  meas tran q1 find v(q_fa_n) at=$&t1
  if q0 = 99 or q1 = 99
    echo "error: charge of fa_n not measured at $control"
    let failed = 1
  end
  let c = 1p * (q1 - q0) / vref
  echo "c7an_$control = $&c"
  let k = k + 1
end
let q0 = 99
let q1 = 99
meas tran q0 find v(q_fa_n) at=264n
meas tran q1 find v(q_fa_n) at=284n
if q0 = 99 or q1 = 99
  echo "error: plate fa_n not measured"
  let failed = 1
end
let c = -1p * (q1 - q0) / vstep
echo "c7an_total = $&c"

let k = 0
foreach control hi6 hi5 hi4 hi3 hi2 hi1 lo6 lo5 lo4 lo3 lo2 lo1
  let t0 = (20 * (k + 1) - 2) * 1e-9
  let t1 = (20 * (k + 2) - 2) * 1e-9
  let q0 = 99
  let q1 = 99
  meas tran q0 find v(q_fb_p) at=$&t0
  meas tran q1 find v(q_fb_p) at=$&t1
  if q0 = 99 or q1 = 99
    echo "error: charge of fb_p not measured at $control"
    let failed = 1
  end
  let c = 1p * (q1 - q0) / vref
  echo "c7bp_$control = $&c"
  let k = k + 1
end
let q0 = 99
let q1 = 99
meas tran q0 find v(q_fb_p) at=264n
meas tran q1 find v(q_fb_p) at=284n
if q0 = 99 or q1 = 99
  echo "error: plate fb_p not measured"
  let failed = 1
end
let c = -1p * (q1 - q0) / vstep
echo "c7bp_total = $&c"

let k = 0
foreach control hi6 hi5 hi4 hi3 hi2 hi1 lo6 lo5 lo4 lo3 lo2 lo1
  let t0 = (20 * (k + 1) - 2) * 1e-9
  let t1 = (20 * (k + 2) - 2) * 1e-9
  let q0 = 99
  let q1 = 99
  meas tran q0 find v(q_fb_n) at=$&t0
  meas tran q1 find v(q_fb_n) at=$&t1
  if q0 = 99 or q1 = 99
    echo "error: charge of fb_n not measured at $control"
    let failed = 1
  end
  let c = 1p * (q1 - q0) / vref
  echo "c7bn_$control = $&c"
  let k = k + 1
end
let q0 = 99
let q1 = 99
meas tran q0 find v(q_fb_n) at=264n
meas tran q1 find v(q_fb_n) at=284n
if q0 = 99 or q1 = 99
  echo "error: plate fb_n not measured"
  let failed = 1
end
let c = -1p * (q1 - q0) / vstep
echo "c7bn_total = $&c"

if failed = 1
  quit 1
end
.endc
.end
