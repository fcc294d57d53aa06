model_decision: strobe path and rail delay of sacmp and sacmp_p against their input, with the core's loads

* The bit clock reaches each comparator through the core's own buffers and
* strobe gate (design/adc_core.spice). Each input is held by a source through
* 50 ohm onto 1.1 pF plates and moves while the strobe is low: -100, +10, -10,
* +100, -100, +100 mV; the last strobe only gives each rail a rise to find.
* Each rail drives twelve bit latches, idle as between conversions, and 25 fF
* of wire.
.include $ROOT/design/adc_core.spice
.param vcmn=0.88 vcmp=0.64 period=6.25n first=2n

* supplies
vvdd vdd 0 {vdd}
vss vss 0 0

* bit clock at the pin and the core's strobe path, enables high
vclk clk_bit 0 pulse(0 {vdd} {first} 100p 100p 3.025n {period})
xclk1 clk_bit clk_bit_b vdd vss core_inv wn=0.84 wp=1.68
xclk2 clk_bit_b clk_buf vdd vss core_inv wn=2 wp=4
xlate1 clk_buf clk_buf_b vdd vss core_inv
xlate2 clk_buf_b clk_late vdd vss core_inv
xlate3 clk_late clk_late_b vdd vss core_inv
xgc vdd clk_buf clk_late clk_late_b strobe_c vdd vss core_clock_gate
xgf vdd clk_buf clk_late clk_late_b strobe_f vdd vss core_clock_gate
xgx 0 clk_buf clk_late clk_late_b strobe_x vdd vss core_clock_gate
cw_clk clk_buf vss 30f
cw_stc strobe_c vss 15f
cw_stf strobe_f vss 15f
cw_stx strobe_x vss 15f

* differential input, one level a strobe
vdiff diff 0 pwl(0 -100m
+ {first+period-2n} -100m {first+period-1.9n} 10m
+ {first+2*period-2n} 10m {first+2*period-1.9n} -10m
+ {first+3*period-2n} -10m {first+3*period-1.9n} 100m
+ {first+4*period-2n} 100m {first+4*period-1.9n} -100m
+ {first+5*period-2n} -100m {first+5*period-1.9n} 100m)
bdrive_cp drv_cp 0 v={vcmn}+v(diff)/2
bdrive_cn drv_cn 0 v={vcmn}-v(diff)/2
bdrive_fp drv_fp 0 v={vcmp}+v(diff)/2
bdrive_fn drv_fn 0 v={vcmp}-v(diff)/2
rcp drv_cp in_cp 50
rcn drv_cn in_cn 50
rfp drv_fp in_fp 50
rfn drv_fn in_fn 50
xccp in_cp vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xccn in_cn vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcfp in_fp vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcfn in_fn vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

* comparators, the fine one's latch outputs on their wiring load
xcmp_c in_cp in_cn strobe_c dp_c dn_c vdd vss sacmp
xcmp_f in_fp in_fn strobe_f out_fp out_fn dp_f dn_f vdd vss sacmp_p
cw_ofp out_fp vss 5f
cw_ofn out_fn vss 5f

* bit latches on the rails: six up and six down a comparator, cleared; m
* stands for the six, which load a rail alike
vclr clr 0 {vdd}
xup_c 0 dp_c dn_c 0 down_cb clr up_c up_cb up_crd vdd vss bitlatch m=6
xdown_c 0 dn_c dp_c 0 up_cb clr down_c down_cb down_crd vdd vss bitlatch m=6
xup_f 0 dp_f dn_f 0 down_fb clr up_f up_fb up_frd vdd vss bitlatch m=6
xdown_f 0 dn_f dp_f 0 up_fb clr down_f down_fb down_frd vdd vss bitlatch m=6
cw_dp_c dp_c vss 25f
cw_dn_c dn_c vss 25f
cw_dp_f dp_f vss 25f
cw_dn_f dn_f vss 25f

.control
set num_threads=1
save clk_bit strobe_c strobe_f dp_c dn_c dp_f dn_f vdd
tran 2p 40n 0 10p

* Strobe k = 1 .. 4: one rail must rise before the strobe falls. Delays run
* from the strobe's 50 % crossing to the first rail's. The comparator's own
* offset e is not known here (a trip deck draws other mismatch), so each
* pair of opposite inputs is averaged: the log of the pair's mean delay is
* off by only e^2 / 2v^2, a few percent of the regeneration constant at
* 10 mV and a 3 sigma offset.
let vmid = v(vdd)[0] / 2
let failed = 0
let ts = -1
meas tran ts when v(strobe_c)=$&vmid rise=2
let tclk = -1
meas tran tclk when v(clk_bit)=$&vmid rise=2
if ts < 0 or tclk < 0
  echo "error: no strobe"
  let failed = 1
end
let strobe = ts - tclk
echo "strobe_delay = $&strobe"

foreach cmp c f
  let k = 1
  let delay10 = 0
  let delay100 = 0
  while k <= 4
    let tstrobe = -1
    let tend = -1
    let tp = -1
    let tn = -1
    let kr = k + 1
    meas tran tstrobe when v(strobe_{$cmp})=$&vmid rise=$&kr
    meas tran tend when v(strobe_{$cmp})=$&vmid fall=$&kr
    meas tran tp when v(dp_{$cmp})=$&vmid rise=1 from=$&tstrobe
    meas tran tn when v(dn_{$cmp})=$&vmid rise=1 from=$&tstrobe
    if tp < 0
      let tp = 1
    end
    if tn < 0
      let tn = 1
    end
    let trail = min(tp, tn)
    if tstrobe < 0 or tend < 0 or trail > tend
      echo "error: comparator $cmp did not decide at strobe $&k"
      let failed = 1
    end
    let d = (trail - tstrobe) / 2
    if k <= 2
      let delay10 = delay10 + d
    else
      let delay100 = delay100 + d
    end
    let k = k + 1
  end
  echo "{$cmp}_delay10 = $&delay10"
  echo "{$cmp}_delay100 = $&delay100"
end

if failed = 1
  quit 1
end
.endc
.end
