cmp_offset: StrongARM trip points from a slow input ramp, both comparators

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
bdrive_np drv_np 0 v={vcmn}+v(diff)/2
bdrive_nn drv_nn 0 v={vcmn}-v(diff)/2
bdrive_pp drv_pp 0 v={vcmp}+v(diff)/2
bdrive_pn drv_pn 0 v={vcmp}-v(diff)/2
rnp drv_np inp_n 50
rnn drv_nn inn_n 50
rpp drv_pp inp_p 50
rpn drv_pn inn_p 50
xcnp inp_n vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcnn inn_n vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcpp inp_p vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xcpn inn_p vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

xcmp_n inp_n inn_n clk dp_n dn_n vddn vss sacmp
xcmp_p inp_p inn_p clk outp_p outn_p dp_p dn_p vddp vss sacmp_p
* rails: twelve bit latch inputs (about 19 fF) and 25 fF of wire, as in adc_core
crail1 dp_n vss 45f
crail2 dn_n vss 45f
crail3 dp_p vss 45f
crail4 dn_p vss 45f
xload3 outp_p vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload4 outn_p vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1

.control
set num_threads=1
save clk diff vddn dp_n dn_n outp_p outn_p
tran 20p 630n

* Each strobe is read 2.5 ns after its rising edge, the coarse comparator on its dp
* rail and the fine one on its output stage. The trip point is midway between the
* last strobe that decided low and the first that decided high.
let vmid = v(vddn)[0] / 2
let step_v = 2 * 25m / 100
let low_n = 0
let low_p = 0
let flips_n = 0
let flips_p = 0
let last_n = 0
let last_p = 0
let k = 0
while k < 100
  let tread = 2n + k * 6.25n + 2.5n
  let on = -1
  let op = -1
  meas tran on find v(dp_n) at=$&tread
  meas tran op find v(outp_p) at=$&tread
  let high_n = on gt vmid
  let high_p = op gt vmid
  if on < -0.5 or op < -0.5
    echo "error: comparator output not read at strobe $&k"
  end
  if high_n = 0
    let low_n = low_n + 1
  end
  if high_p = 0
    let low_p = low_p + 1
  end
  if k > 0 and abs(high_n - last_n) > 0.5
    let flips_n = flips_n + 1
  end
  if k > 0 and abs(high_p - last_p) > 0.5
    let flips_p = flips_p + 1
  end
  let last_n = high_n
  let last_p = high_p
  let k = k + 1
end

* a comparator that flips more than once has no single trip point
if flips_n = 1 and flips_p = 1
  let offset_n_mv = 1000 * (-25m + (low_n - 0.5) * step_v)
  let offset_p_mv = 1000 * (-25m + (low_p - 0.5) * step_v)
  echo "offset_n_mv = $&offset_n_mv"
  echo "offset_p_mv = $&offset_p_mv"
else
  echo "error: trip not found, $&flips_n and $&flips_p output changes"
end
.endc
.end
