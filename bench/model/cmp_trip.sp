model_cmp_trip: trip points of the coarse and both fine comparators from a slow input ramp

* The cmp_offset sequence with one more fine comparator, so that fine SARs a
* and b each get their own mismatch draw. The 20 ps step ceiling stays: at 50
* and 100 ps the fine comparators' decisions flicker next to the trip point.
.param vcmn=0.88 vcmp=0.64 span=25m
.param period=6.25n first=2n nstrobe=100

* supplies
vdd_n vddn 0 {vdd}
vdd_p vddp 0 {vdd}
vss vss 0 0

* strobe, the bit clock through the strobe buffer's output resistance
vstrobe strobe_src 0 pulse(0 {vdd} {first} 100p 100p 3.025n {period})
rstrobe strobe_src clk 50

* differential ramp from -span to +span, 0.5 mV a strobe, onto 1.1 pF plates
vdiff diff 0 pwl(0 {-span} {first+nstrobe*period} {span})
bdrive_cp drv_cp 0 v={vcmn}+v(diff)/2
bdrive_cn drv_cn 0 v={vcmn}-v(diff)/2
bdrive_fp drv_fp 0 v={vcmp}+v(diff)/2
bdrive_fn drv_fn 0 v={vcmp}-v(diff)/2
rcp drv_cp in_cp 50
rcn drv_cn in_cn 50
rap drv_fp in_ap 50
ran drv_fn in_an 50
rbp drv_fp in_bp 50
rbn drv_fn in_bn 50
xccp in_cp vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xccn in_cn vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcap in_ap vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcan in_an vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcbp in_bp vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcbn in_bn vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

xcmp_c in_cp in_cn clk dp_c dn_c vddn vss sacmp
xcmp_a in_ap in_an clk out_ap out_an dp_a dn_a vddp vss sacmp_p
xcmp_b in_bp in_bn clk out_bp out_bn dp_b dn_b vddp vss sacmp_p
* rails: twelve bit latch inputs and 25 fF of wire, as in adc_core
crail_pc dp_c vss 45f
crail_nc dn_c vss 45f
crail_pa dp_a vss 45f
crail_na dn_a vss 45f
crail_pb dp_b vss 45f
crail_nb dn_b vss 45f
xload_ap out_ap vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload_an out_an vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload_bp out_bp vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload_bn out_bn vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1

.control
set num_threads=1
save clk diff vddn dp_c out_ap out_bp
tran 20p 630n

* the coarse comparator has no output stage and is read on its dp rail
let out_cp = v(dp_c)

* Each strobe is read 2.5 ns after its rising edge. The trip point is taken
* from the count of low decisions, midway between low and high for a clean
* step, and a few flickering decisions next to it are averaged. Flicker over
* more than 2 mV means no single trip point.
let vmid = v(vddn)[0] / 2
let step_v = 2 * 25m / 100
let failed = 0
foreach name c a b
  let low = 0
  let first_high = -1
  let last_low = -1
  let k = 0
  while k < 100
    let tread = 2n + k * 6.25n + 2.5n
    let o = -1
    meas tran o find v(out_{$name}p) at=$&tread
    if o < -0.5
      echo "error: comparator $name not read at strobe $&k"
      let failed = 1
    end
    let high = o gt vmid
    if high = 0
      let low = low + 1
      let last_low = k
    end
    if high = 1 and first_high < 0
      let first_high = k
    end
    let k = k + 1
  end

  if first_high < 0 or last_low < 0 or last_low - first_high > 4
    echo "error: comparator $name has no single trip point (first high $&first_high, last low $&last_low)"
    let failed = 1
  else
    let trip = -25m + (low - 0.5) * step_v
    echo "cmp_{$name}_offset = $&trip"
  end
end

if failed = 1
  quit 1
end
.endc
.end
