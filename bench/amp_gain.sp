* amp_gain: dynamp gain into both fine arrays, +-20 mV held residue

.param vcm_in=0.88 vres=0.02

* supplies and references
vvdd vdd 0 {vdd}
vvrefa vrefa 0 1.45
vvrefp vrefp 0 1.45
vvrefn vrefn 0 0.35

* held residue, +20 mV for array a and -20 mV for array b
* The track switch turns off over 0.5 ns to keep its charge injection small, and the gain
* is taken over the residue actually held at each en edge, since the -20 mV track window
* settles only to within about 0.5 mV at ss_cold.
vsrcp srcp 0 pwl(0 {vcm_in+vres/2} 22.875n {vcm_in+vres/2} 22.975n {vcm_in-vres/2})
vsrcn srcn 0 pwl(0 {vcm_in-vres/2} 22.875n {vcm_in-vres/2} 22.975n {vcm_in+vres/2})
rsrcp srcp drvp 100
rsrcn srcn drvn 100
vtrk trk 0 pwl(0 {vdd} 2n {vdd} 2.5n 0 23n 0 23.1n {vdd} 27.5n {vdd} 28n 0)
vtrkb trkb 0 pwl(0 0 2n 0 2.5n {vdd} 23n {vdd} 23.1n 0 27.5n 0 28n {vdd})
xswpn drvp trk inp 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xswpp drvp trkb inp vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xswnn drvn trk inn 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xswnp drvn trkb inn vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xholdp inp 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 MF=1
xholdn inn 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 MF=1

* amplifier sequence, edges 1 ns after the bit clock falls
vrst rst 0 pwl(0 {vdd} 10.375n {vdd} 10.475n 0 22.875n 0 22.975n {vdd} 29.125n {vdd} 29.225n 0 41.625n 0 41.725n {vdd})
ven en 0 pwl(0 0 10.375n 0 10.475n {vdd} 22.875n {vdd} 22.975n 0 29.125n 0 29.225n {vdd} 41.625n {vdd} 41.725n 0)
vsela sela 0 pwl(0 0 4.125n 0 4.225n {vdd} 22.875n {vdd} 22.975n 0)
vselb selb 0 pwl(0 0 22.875n 0 22.975n {vdd} 41.625n {vdd} 41.725n 0)

xdut inp inn oap oan obp obn en rst sela selb vrefa vdd 0 dynamp

* fine arrays held idle
xaap oap vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7
xaan oan vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7
xabp obp vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7
xabn obn vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7

.save v(oap) v(oan) v(obp) v(obn) v(inp) v(inn) v(en) v(xdut.tailg)

.control
set num_threads=1
option reltol=1e-4

* the main run at +-20 mV, then +-5 mV and +-45 mV for the compression
foreach vres_run 0.02 0.005 0.045
alterparam vres=$vres_run
reset
tran 10p 44n

let vda = v(oap) - v(oan)
let vdb = v(obp) - v(obn)
let vca = (v(oap) + v(oan)) / 2
let vcb = (v(obp) + v(obn)) / 2
let vin = v(inp) - v(inn)
let vic = (v(inp) + v(inn)) / 2

* sentinels, because a failed measure keeps the value it had
let va = -99
let vb = -99
let cma = -99
let cmb = -99
let ina = -99
let inb = -99
let vin_cm = -99
let ton1 = -1
let ton2 = -1
let toff1 = -1
let toff2 = -1
meas tran va find vda at=27n
meas tran vb find vdb at=43.5n
meas tran cma find vca at=27n
meas tran cmb find vcb at=43.5n
meas tran ina find vin at=10.3n
meas tran inb find vin at=29n
meas tran vin_cm find vic at=10.3n
meas tran ton1 when v(en)=0.9 rise=1
meas tran ton2 when v(en)=0.9 rise=2
meas tran toff1 when v(xdut.tailg)=0.725 fall=1 td=10.5n
meas tran toff2 when v(xdut.tailg)=0.725 fall=1 td=29.2n

let run_gain = -99
if va > -90 and vb > -90 and ina > 0.001 and inb < -0.001
  let run_gain = (va - vb) / (ina - inb)
else
  echo "error: held outputs not measured at vres $vres_run"
end

if $vres_run = 0.02
  if run_gain > -90
    let gain = run_gain
    print gain
    if cma > -90 and cmb > -90
      let vcm_out = (cma + cmb) / 2
      print vcm_out
    end
    let offset_mv = 1000 * ((va + vb) / (2 * gain) - (ina + inb) / 2)
    print offset_mv
  end

  * tail off inside its own en pulse
  if toff1 > ton1 and ton1 > 0 and toff1 < 22.875n and toff2 > ton2 and ton2 > 0 and toff2 < 41.625n
    let t_int_ns = 1e9 * (toff1 - ton1)
    if toff2 - ton2 > toff1 - ton1
      let t_int_ns = 1e9 * (toff2 - ton2)
    end
    print t_int_ns
  else
    echo "error: the tail did not turn off by itself"
  end
end
if $vres_run = 0.005
  set gain_small = "$&run_gain"
end
if $vres_run = 0.045
  set gain_large = "$&run_gain"
end
end

* gain at +-45 mV over the gain at +-5 mV
let gain_5mv = $gain_small
let gain_45mv = $gain_large
if gain_5mv > 0 and gain_45mv > 0
  let compression = gain_45mv / gain_5mv
  print gain_5mv gain_45mv compression
else
  echo "error: compression not measured"
end
.endc

.end
