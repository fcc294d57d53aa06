model_noise: input-referred noise terms for the model, an estimate from .noise plus kT/C

* The noise bench's deck (bench/noise.sp) with a 100 ps step ceiling in its bias
* transient, which moves its terms by under 0.2 % at tt and takes 40 % less CPU time.

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so every figure here is an estimate. A short transient finds the
* track, integration and evaluation bias of each clocked block, .noise then runs
* with the blocks held there, and the results are combined as kT/C terms and
* integrator noise bandwidths.

.param vcm_in=0.88 vres=0.02 vcm_fine=0.72 vhalf=0.25m

* supplies and references
vvdd vdd 0 {vdd}
vvrefa vrefa 0 1.45
vvrefp vrefp 0 1.45
vvrefn vrefn 0 0.35
vvcm vcm 0 0.9

* sampler, one side, tracking a mid-scale input
vsig sig 0 dc 0.9 ac 1
rsig sig in 50
vsmp smp 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
vcal cal 0 0
xsampler in topsw vcm smp cal vdd 0 bootsw
xcoarse top vdd vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vrefp vrefn vdd 0 cdac6
cwire top 0 40f

* top-plate charge sense
* The plate's voltage carries the bottom-plate switches' wideband noise, which
* is not held, so the sampled noise is taken from the charge through the switch.
vsample topsw top 0
hsample sample_charge 0 vsample 1

* The boost is a charge on the boot capacitor and has no DC operating point.
* For .noise a source holds the capacitor at the voltage the transient reaches
* in track; during the transient its resistor is left open.
vboot boot xsampler.cbm 0
rboot xsampler.ctm boot 1e12 noisy=0

* amplifier, +-20 mV held residue, evaluated into array a then array b
vampcm acm 0 {vcm_in}
vampp srcp acm dc 0 ac 1 pwl(0 {vres/2} 12n {vres/2} 12.1n {-vres/2})
vampn srcn acm dc 0 pwl(0 {-vres/2} 12n {-vres/2} 12.1n {vres/2})
rampp srcp inp 100 noisy=0
rampn srcn inn 100 noisy=0
xholdp inp 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 MF=1
xholdn inn 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 MF=1
vrst rst 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd})
ven en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
vsela sela 0 dc {vdd} pwl(0 {vdd} 12n {vdd} 12.1n 0)
vselb selb 0 dc 0 pwl(0 0 12n 0 12.1n {vdd} 26n {vdd} 26.1n 0)
xamp inp inn oapsw oansw obp obn en rst sela selb vrefa vdd 0 dynamp
vfinep oapsw oap 0
vfinen oansw oan 0
hfinep fine_charge_p 0 vfinep 1
hfinen fine_charge_n 0 vfinen 1
xfineap oap vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7
xfinean oan vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7
xfinebp obp vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7
xfinebn obn vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7

* amplifier output hold, open during the transient
* Holding the pair's own drains keeps array a's switch and capacitors free, so
* one .noise gives the pair and another the switch into the array.
vampout aout 0 dc 1.1 ac 0
rampoutp xamp.outp aout 1e12 noisy=0
rampoutn xamp.outn aout 1e12 noisy=0

* The detector latches, and with the outputs held mid-ramp the operating point
* can find it tripped with the tail off. The nodeset leads it to the untripped
* state that the ramp is in.
.nodeset v(xamp.det)=0

* fine comparator on held plates
vcmpcm ccm 0 {vcm_fine}
vcmpp csp ccm dc 0 ac 1 pwl(0 {vhalf} 1n {vhalf})
vcmpn csn ccm dc 0 pwl(0 {-vhalf} 1n {-vhalf})
rcmpp csp cinp 50 noisy=0
rcmpn csn cinn 50 noisy=0
xcplatep cinp 0 sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcplaten cinn 0 sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
vclk clksrc 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
rclk clksrc clk 50
xcmp cinp cinn clk coutp coutn cdp cdn vdd 0 sacmp_p
* rails: twelve bit latch inputs and 25 fF of wire, as in adc_core
crailp cdp 0 45f
crailn cdn 0 45f
xcloadp coutp 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xcloadn coutn 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1

* comparator drain hold, open during the transient
* The pair's drains sit at their mid-integration level and the cascodes' drains
* are held with them, which turns the cascodes off so that only the input pair
* and tail reach the drains.
vcmpx cx 0 0.8
rcmpxp xcmp.xp cx 1e12 noisy=0
rcmpxn xcmp.xn cx 1e12 noisy=0
rcmpbp xcmp.bp cx 1e12 noisy=0
rcmpbn xcmp.bn cx 1e12 noisy=0

.control
set num_threads=1
option reltol=1e-4

* bias from the transient
save v(en) v(oap) v(oan) v(obp) v(obn) v(inp) v(inn) v(xamp.tailg) v(xamp.outp) v(xamp.outn)
+ v(xsampler.ctm) v(xsampler.cbm)
+ v(xcmp.xp) v(xcmp.xn) v(xcmp.bp) v(xcmp.bn)
tran 100p 28n

let vda = v(oap) - v(oan)
let vdb = v(obp) - v(obn)
let vin = v(inp) - v(inn)
let vca = (v(xamp.outp) + v(xamp.outn)) / 2
let vboot = v(xsampler.ctm) - v(xsampler.cbm)
let xcm = (v(xcmp.xp) + v(xcmp.xn)) / 2
let bcm = (v(xcmp.bp) + v(xcmp.bn)) / 2

* sentinels: a failed measure keeps the value it had
let va = -99
let vb = -99
let ina = -99
let inb = -99
let ton1 = -1
let ton2 = -1
let toff1 = -1
let toff2 = -1
let boot_v = -99
let cmp_start = -1
let cmp_end = -1
meas tran va find vda at=14n
meas tran vb find vdb at=27.5n
meas tran ina find vin at=1.9n
meas tran inb find vin at=15.9n
meas tran ton1 when v(en)=0.9 rise=1
meas tran ton2 when v(en)=0.9 rise=2
meas tran toff1 when v(xamp.tailg)=0.725 fall=1 td=2.2n
meas tran toff2 when v(xamp.tailg)=0.725 fall=1 td=16.2n
meas tran boot_v find vboot at=10n
meas tran cmp_start when xcm=0.05 rise=1 td=1n
meas tran cmp_end when bcm=0.4 rise=1 td=1n

let ok = 1
if va > -90 and vb > -90 and ina > 0.002 and inb < -0.002
  let amp_gain = (va - vb) / (ina - inb)
else
  echo "error: amplifier outputs not measured"
  let ok = 0
end
if toff1 > ton1 and ton1 > 0 and toff1 < 12n and toff2 > ton2 and ton2 > 0 and toff2 < 26n
  let t_amp = toff1 - ton1
  if toff2 - ton2 > t_amp
    let t_amp = toff2 - ton2
  end
else
  echo "error: the amplifier tail did not turn off by itself"
  let ok = 0
end
if boot_v > 0.5
  print boot_v
else
  echo "error: bootstrapped gate not measured"
  let ok = 0
end
if cmp_start > 1n and cmp_end > cmp_start and cmp_end < 4n
  let t_cmp = cmp_end - cmp_start
else
  echo "error: comparator integration not measured"
  let ok = 0
end
if ok = 0
  quit 1
end

* hold points at mid-integration
let t_amp_mid = ton1 + t_amp / 2
let t_cmp_mid = cmp_start + t_cmp / 2
let amp_out_v = -99
let cmp_x_v = -99
meas tran amp_out_v find vca at=$&t_amp_mid
meas tran cmp_x_v find xcm at=$&t_cmp_mid
if amp_out_v < 0.3 or cmp_x_v < 0.05
  echo "error: mid-integration bias not measured"
  quit 1
end
let amp_t_int_ns = 1e9 * t_amp
let cmp_t_int_ps = 1e12 * t_cmp
print amp_gain amp_t_int_ns amp_out_v cmp_t_int_ps cmp_x_v
set t_amp = $&t_amp
set t_cmp = $&t_cmp
set gain = $&amp_gain

alter vboot dc = $&boot_v
alter rboot = 1
alter vampout dc = $&amp_out_v
alter rampoutp = 1
alter rampoutn = 1
alter vcmpx dc = $&cmp_x_v
alter rcmpxp = 1
alter rcmpxn = 1
alter rcmpbp = 1
alter rcmpbn = 1

* Input noise is referred to the held plates, not to the bench sources behind
* them, so the source resistors are shorted for .noise. Their pole at a few GHz
* would otherwise raise the referred density where the comparator integrates.
alter rampp = 1m
alter rampn = 1m
alter rcmpp = 1m
alter rcmpn = 1m

* KLU breaks .noise
option sparse

* The transient's save list would leave .noise with no output, so drop it.
delete all

* hold point checks
op
if v(xamp.tailg) < 0.725
  echo "error: amplifier tail off at the hold point"
  quit 1
end
if abs(v(top) - 0.9) > 0.01
  echo "error: sampler not tracking at the hold point"
  quit 1
end

* plate capacitances, from the charging current at 1 kHz
alter vampout acmag = 1
ac lin 1 1k 1k
let c_top = mag(i(vsample)) / (2 * pi * 1k)
let c_fine = mag(i(vfinep)) / (2 * pi * 1k)
set c_top = $&c_top
set c_fine = $&c_fine
alter vampout acmag = 0

* held charge, integrated over the whole band
noise v(sample_charge) vsig dec 50 1k 1T
setplot previous
let m = length(frequency) - 1
let p = (onoise_spectrum / (2 * pi * frequency))^2
let area = mean((p[0,m-1] + p[1,m]) / 2 * (frequency[1,m] - frequency[0,m-1])) * m
set sampler_var = $&area

noise v(fine_charge_p,fine_charge_n) vampp dec 50 1k 1T
setplot previous
let m = length(frequency) - 1
let p = (onoise_spectrum / (2 * pi * frequency))^2
let area = mean((p[0,m-1] + p[1,m]) / 2 * (frequency[1,m] - frequency[0,m-1])) * m
set fine_ktc_var = $&area

* Integrator noise is the input-referred density weighted by the integrator's
* sinc^2 response, whose noise bandwidth is 1/(2T).
noise v(xamp.outp,xamp.outn) vampp dec 50 1k 1T
setplot previous
let m = length(frequency) - 1
let x = pi * frequency * $t_amp
let p = inoise_spectrum^2 * (sin(x) / x)^2
let area = mean((p[0,m-1] + p[1,m]) / 2 * (frequency[1,m] - frequency[0,m-1])) * m
set amp_var = $&area

noise v(xcmp.xp,xcmp.xn) vcmpp dec 50 1k 1T
setplot previous
let m = length(frequency) - 1
let x = pi * frequency * $t_cmp
let p = inoise_spectrum^2 * (sin(x) / x)^2
let area = mean((p[0,m-1] + p[1,m]) / 2 * (frequency[1,m] - frequency[0,m-1])) * m
set cmp_var = $&area

* combine, both sides of the sampler and the mean of the two evaluations
let top_pf = 1e12 * $c_top
let fine_pf = 1e12 * $c_fine
let sampler_uv = 1e6 * sqrt(2 * $sampler_var) / $c_top
let amp_uv = 1e6 * sqrt($amp_var / 2)
let fine_ktc_uv = 1e6 * sqrt($fine_ktc_var) / $c_fine
let cmp_uv = 1e6 * sqrt($cmp_var)
let fine_uv = sqrt((cmp_uv^2 + fine_ktc_uv^2) / $gain^2 / 2)
print top_pf fine_pf
if sampler_uv > 0 and amp_uv > 0 and fine_uv > 0 and top_pf > 0.5 and fine_pf > 0.5
  let vin_rms_uv = 2 * sqrt(sampler_uv^2 + amp_uv^2 + fine_uv^2)
  print sampler_uv amp_uv fine_uv cmp_uv fine_ktc_uv
  print vin_rms_uv
else
  echo "error: a noise figure is missing or not a number"
  quit 1
end
.endc

.end
