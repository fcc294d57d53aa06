model_settling: MSB step of a cdac6 pair and a cdac7 pair through their bit latches, with the core's loads

* Each pair's MSB latches are wired as in the core: the up latch drives hi of
* the P array (qb) and lo of the N array (q), the down latch lo of P (q) and hi
* of N (qb). The dp rail sets the up latch at 4 ns. Either decision moves one
* half of each array up and the other down, and the two directions gave the
* same figures to 0.1 %, so only one is run. The plates float from their
* common mode, loaded by the comparators and the amplifier in reset and the
* open sampling switches. References are ideal sources.
.param vcm_coarse=0.88 vcm_fine=0.64 edge=60p

* supplies and references
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.45
vvrefn vrefn 0 0.35
vvrefa vrefa 0 1.45
vvcm vcm 0 0.9

* controller outputs: clear, then the pointer while a rail rises
vclr clr 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vptr ptr 0 pwl(0 0 2.5n 0 2.6n {vdd} 8n {vdd} 8.1n 0)
vtie tie 0 0

* comparator rails, shared by both pairs
vdp dp 0 pwl(0 0 4n 0 {4n+edge} {vdd} 6.8n {vdd} {6.8n+edge} 0)
vdn dn 0 0

* bit latches of the coarse MSB and the fine MSB, with the core's wire
* estimate on their outputs
xc6_up ptr dp dn 0 c6_down_qb clr c6_up_q c6_up_qb c6_up_rd vdd 0 bitlatch
xc6_down ptr dn dp tie c6_up_qb clr c6_down_q c6_down_qb c6_down_rd vdd 0 bitlatch
xc7_up ptr dp dn 0 c7_down_qb clr c7_up_q c7_up_qb c7_up_rd vdd 0 bitlatch
xc7_down ptr dn dp tie c7_up_qb clr c7_down_q c7_down_qb c7_down_rd vdd 0 bitlatch
cw_c6_up_q c6_up_q 0 10f
cw_c6_up_qb c6_up_qb 0 10f
cw_c6_down_q c6_down_q 0 10f
cw_c6_down_qb c6_down_qb 0 10f
cw_c7_up_q c7_up_q 0 10f
cw_c7_up_qb c7_up_qb 0 10f
cw_c7_down_q c7_down_q 0 10f
cw_c7_down_qb c7_down_qb 0 10f

* the other controls in their reset state
vhi hi 0 {vdd}
vlo lo 0 0

* coarse arrays and their plate loads
xarr_p top_p c6_up_qb hi hi hi hi c6_down_q lo lo lo lo hi hi vrefp vrefn vdd 0 cdac6
xarr_n top_n c6_down_qb hi hi hi hi c6_up_q lo lo lo lo hi hi vrefp vrefn vdd 0 cdac6
vin in 0 0.9
rin_p in in_p 50
rin_n in in_n 50
vsmp smp 0 0
vcal cal 0 0
xbs_p in_p top_p vcm smp cal vdd 0 bootsw
xbs_n in_n top_n vcm smp cal vdd 0 bootsw
vstrobe strobe 0 0
xcmp_c top_p top_n strobe ocd_p ocd_n vdd 0 sacmp
cw_top_p top_p 0 40f
cw_top_n top_n 0 40f

* fine arrays a; the amplifier in reset with its output switches open
xfa_p fa_p c7_up_qb hi hi hi hi hi c7_down_q lo lo lo lo lo vrefp vrefn vdd 0 cdac7
xfa_n fa_n c7_down_qb hi hi hi hi hi c7_up_q lo lo lo lo lo vrefp vrefn vdd 0 cdac7
xcmp_a fa_p fa_n strobe oca_p oca_n oad_p oad_n vdd 0 sacmp_p
ven en 0 0
vrst rst 0 {vdd}
vsel sel 0 0
xamp top_p top_n fa_p fa_n fb_p fb_n en rst sel sel vrefa vdd 0 dynamp
cfb_p fb_p 0 1.17p
cfb_n fb_n 0 1.17p

.ic v(top_p)={vcm_coarse} v(top_n)={vcm_coarse} v(fa_p)={vcm_fine} v(fa_n)={vcm_fine}

.control
set num_threads=1
save vdd dp dn top_p top_n fa_p fa_n c6_up_q c6_up_qb c6_down_q c6_down_qb c7_up_q c7_up_qb c7_down_q c7_down_qb
tran 2p 10.5n 0 10p

let vmid = v(vdd)[0] / 2
let c6d = v(top_p) - v(top_n)
let c7d = v(fa_p) - v(fa_n)
let failed = 0

* For each pair: the rail's crossing, the later of the latch's two outputs
* (the controls of both arrays), the plate difference before and 6 ns after,
* and the last times its residual leaves 1 % and 0.1 % of the step. The tail
* gives tau and the dead time that the model's exponential needs.
let trail = -1
meas tran trail when v(dp)=$&vmid rise=1
if trail < 0
  echo "error: the rail did not rise"
  let failed = 1
end
foreach arr c6 c7
  let tq = -1
  let tqb = -1
  let v0 = -99
  let vf = -99
  meas tran tq when v({$arr}_up_q)=$&vmid rise=1
  meas tran tqb when v({$arr}_up_qb)=$&vmid fall=1
  meas tran v0 find {$arr}d at=3.9n
  meas tran vf find {$arr}d at=10n
  if tq < 0 or tqb < 0 or v0 < -90 or vf < -90
    echo "error: the step of $arr not measured"
    let failed = 1
  else
    let tctl = max(tq, tqb)
    let r = abs(({$arr}d - vf) / (v0 - vf))
    let t1 = -1
    let t2 = -1
    meas tran t1 when r=0.01 cross=last from=$&tctl to=10n
    meas tran t2 when r=0.001 cross=last from=$&tctl to=10n
    if t1 < 0 or t2 <= t1
      echo "error: the step of $arr does not settle to 0.1 %"
      let failed = 1
    else
      let tau = (t2 - t1) / ln(10)
      let dead = t1 - tctl - tau * ln(100)
      let step = abs(vf - v0)
      let latch = tctl - trail
      echo "{$arr}_latch = $&latch"
      echo "{$arr}_step = $&step"
      echo "{$arr}_tau = $&tau"
      echo "{$arr}_dead = $&dead"
    end
  end
end

if failed = 1
  quit 1
end
.endc
.end
