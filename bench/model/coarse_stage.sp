model_coarse_stage: residue of the coarse stage on held DC inputs, for the plates' charge against the linear array

* Four DC inputs are sampled by bootsw onto the coarse plates, with the
* comparator and the amplifier in reset as they are while a residue is held.
* Each sample's code is then applied at once, and the plate difference is read
* 20 ns later. The codes are the ones a SAR picks with nominal weights; the
* model's own weights give the array's part of each residue, so what is left
* is the held charge as the plates see it.

.param v0=-0.92 v1=-0.46 v2=0.46 v3=0.92

* supplies and references
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.45
vvrefn vrefn 0 0.35
vvrefa vrefa 0 1.45
vvcm vcm 0 0.9

* inputs through 50 ohm a side, one level a sample from 300 ns on
vsp sp 0 pwl(0 {0.9+v0/2} 390n {0.9+v0/2} 390.1n {0.9+v1/2} 490n {0.9+v1/2} 490.1n {0.9+v2/2}
+ 590n {0.9+v2/2} 590.1n {0.9+v3/2})
vsn sn 0 pwl(0 {0.9-v0/2} 390n {0.9-v0/2} 390.1n {0.9-v1/2} 490n {0.9-v1/2} 490.1n {0.9-v2/2}
+ 590n {0.9-v2/2} 590.1n {0.9-v3/2})
rsp sp in_p 50
rsn sn in_n 50

* sampling clock: tracks for 15.6 ns every 100 ns
vsmp smp 0 pulse(0 {vdd} 0 100p 100p 15.5n 100n)
vcal cal 0 0
xbs_p in_p top_p vcm smp cal vdd 0 bootsw
xbs_n in_n top_n vcm smp cal vdd 0 bootsw

* codes 3, 17, 46 and 60 of the samples at 300, 400, 500 and 600 ns, applied
* from 25 to 90 ns into each; window is 1 while a code is applied
vwindow window 0 pwl(0 0 325n 0 325.1n 1 390n 1 390.1n 0 425n 0 425.1n 1 490n 1 490.1n 0
+ 525n 0 525.1n 1 590n 1 590.1n 0 625n 0 625.1n 1 690n 1 690.1n 0)
vb5 b5 0 pwl(0 0 495n 0 495.1n 1)
vb4 b4 0 pwl(0 0 395n 0 395.1n 1 495n 1 495.1n 0 595n 0 595.1n 1)
vb3 b3 0 pwl(0 0 495n 0 495.1n 1)
vb2 b2 0 pwl(0 0 495n 0 495.1n 1)
vb1 b1 0 pwl(0 1 395n 1 395.1n 0 495n 0 495.1n 1 595n 1 595.1n 0)
vb0 b0 0 pwl(0 1 495n 1 495.1n 0)

* A decision of 1 takes the P side's hi half to vrefn and the N side's lo half
* to vrefp, a 0 the P side's lo half to vrefp and the N side's hi half to vrefn.
bp_hi5 p_hi5 0 v={vdd * (1 - v(window) * v(b5))}
bp_hi4 p_hi4 0 v={vdd * (1 - v(window) * v(b4))}
bp_hi3 p_hi3 0 v={vdd * (1 - v(window) * v(b3))}
bp_hi2 p_hi2 0 v={vdd * (1 - v(window) * v(b2))}
bp_hi1 p_hi1 0 v={vdd * (1 - v(window) * v(b1))}
bp_lo5 p_lo5 0 v={vdd * v(window) * (1 - v(b5))}
bp_lo4 p_lo4 0 v={vdd * v(window) * (1 - v(b4))}
bp_lo3 p_lo3 0 v={vdd * v(window) * (1 - v(b3))}
bp_lo2 p_lo2 0 v={vdd * v(window) * (1 - v(b2))}
bp_lo1 p_lo1 0 v={vdd * v(window) * (1 - v(b1))}
bp_lsb p_lsb 0 v={vdd * (1 - v(window) * v(b0))}
bn_hi5 n_hi5 0 v={vdd * (1 - v(window) * (1 - v(b5)))}
bn_hi4 n_hi4 0 v={vdd * (1 - v(window) * (1 - v(b4)))}
bn_hi3 n_hi3 0 v={vdd * (1 - v(window) * (1 - v(b3)))}
bn_hi2 n_hi2 0 v={vdd * (1 - v(window) * (1 - v(b2)))}
bn_hi1 n_hi1 0 v={vdd * (1 - v(window) * (1 - v(b1)))}
bn_lo5 n_lo5 0 v={vdd * v(window) * v(b5)}
bn_lo4 n_lo4 0 v={vdd * v(window) * v(b4)}
bn_lo3 n_lo3 0 v={vdd * v(window) * v(b3)}
bn_lo2 n_lo2 0 v={vdd * v(window) * v(b2)}
bn_lo1 n_lo1 0 v={vdd * v(window) * v(b1)}
bn_lsb n_lsb 0 v={vdd * (1 - v(window) * (1 - v(b0)))}
vsft sft 0 {vdd}

* coarse arrays, one a side
xarr_p top_p p_hi5 p_hi4 p_hi3 p_hi2 p_hi1 p_lo5 p_lo4 p_lo3 p_lo2 p_lo1 p_lsb sft vrefp vrefn vdd 0 cdac6
xarr_n top_n n_hi5 n_hi4 n_hi3 n_hi2 n_hi1 n_lo5 n_lo4 n_lo3 n_lo2 n_lo1 n_lsb sft vrefp vrefn vdd 0 cdac6

* comparator in reset, amplifier in reset with its output switches open; the
* fine arrays sit behind those switches, so a capacitor stands for each
vstrobe strobe 0 0
xcmp_c top_p top_n strobe ocd_p ocd_n vdd 0 sacmp
ven en 0 0
vrst rst 0 {vdd}
vsel sel 0 0
xamp top_p top_n fa_p fa_n fb_p fb_n en rst sel sel vrefa vdd 0 dynamp
cfa_p fa_p 0 1.17p
cfa_n fa_n 0 1.17p
cfb_p fb_p 0 1.17p
cfb_n fb_n 0 1.17p

* estimated wire loads of the core
cw_top_p top_p 0 40f
cw_top_n top_n 0 40f

.control
set num_threads=1
* A 1 ns step ceiling moves the residues by under 0.1 mV against 200 ps, at a
* third of the run time.
tran 20p 700n 0 1n

let plates = v(top_p) - v(top_n)
let failed = 0
let k = 0
foreach code 3 17 46 60
  let t_held = (300 + 100 * k + 18.6) * 1e-9
  let t_residue = (300 + 100 * k + 45) * 1e-9
  let held = 99
  let residue = 99
  meas tran held find plates at=$&t_held
  meas tran residue find plates at=$&t_residue
  if held = 99 or residue = 99
    echo "error: sample $&k not measured"
    let failed = 1
  end
  echo "coarse_code$&k = $code"
  echo "coarse_held$&k = $&held"
  echo "coarse_residue$&k = $&residue"
  let k = k + 1
end

if failed = 1
  quit 1
end
.endc
.end
