model_amp_curve: dynamp transfer curve at nine held inputs, calibration and conversion common mode

* The amp_gain sequence: a residue is held on capacitors, amplified into fine
* array a, then its negative into array b. Four held levels and zero give the
* nine points of each curve. The 100 ps step ceiling and the default reltol
* read the gain 0.8 % high against 10 ps and 1e-4, at a fifth of the CPU time. The conversion common mode is taken 10 mV below
* the calibration one, the bound of the plate_cm_shift row and the direction
* that adc_steps measures.
.param vcm_in=0.88 vres=0.065

* supplies and references
vvdd vdd 0 {vdd}
vvrefa vrefa 0 1.45
vvrefp vrefp 0 1.45
vvrefn vrefn 0 0.35

* held residue, +vres for array a and -vres for array b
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

* fine arrays held in their reset state
xaap oap vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7
xaan oan vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7
xabp obp vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7
xabn obn vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac7

.save v(oap) v(oan) v(obp) v(obn) v(inp) v(inn)

.control
set num_threads=1
option reltol=1e-3
let failed = 0

* point 4 is zero input, point 4 + j is +vres_j from array a, point 4 - j is -vres_j from array b
let m = 0
foreach vcm_run 0.88 0.87
  if m = 0
    set mode = cal
  else
    set mode = conv
  end
  alterparam vcm_in=$vcm_run
  let j = 0
  foreach vres_run 0 0.01625 0.0325 0.04875 0.065
    alterparam vres=$vres_run
    reset
    tran 100p 44n
    let vda = v(oap) - v(oan)
    let vdb = v(obp) - v(obn)
    let vin = v(inp) - v(inn)
    let va = -99
    let vb = -99
    let ina = -99
    let inb = -99
    meas tran va find vda at=27n
    meas tran vb find vdb at=43.5n
    meas tran ina find vin at=10.3n
    meas tran inb find vin at=29n
    if va < -90 or vb < -90 or ina < -90 or inb < -90
      echo "error: held outputs not measured at $mode $vres_run"
      let failed = 1
    end
    let pa = 4 + j
    let pb = 4 - j
    if j = 0
      let in0 = (ina + inb) / 2
      let out0 = (va + vb) / 2
      echo "amp_{$mode}_in4 = $&in0"
      echo "amp_{$mode}_out4 = $&out0"
    else
      echo "amp_{$mode}_in$&pa = $&ina"
      echo "amp_{$mode}_out$&pa = $&va"
      echo "amp_{$mode}_in$&pb = $&inb"
      echo "amp_{$mode}_out$&pb = $&vb"
    end
    let j = j + 1
  end
  let m = m + 1
end

if failed = 1
  quit 1
end
.endc

.end
