sacmp_decision: StrongARM comparators deciding 0.5 mV held on 1.1 pF top plates

.param vcmn=0.88 vcmp=0.72 vhalf=0.25m
.param period=6.25n first=2n
.param t1={first+period}

* supplies, one per comparator for its energy
vdd_n vddn 0 {vdd}
vdd_p vddp 0 {vdd}
vss vss 0 0

* strobe, gated half of the 160 MHz bit clock
vstrobe strobe_src 0 pulse(0 {vdd} {first} 100p 100p 3.025n {period})
rstrobe strobe_src clk 50

* track pulse for the input switches, closed only while the strobe is low
vtrack track 0 pulse(0 3.3 {first+3.25n} 100p 100p 2.6n {period})

* differential drive: -0.5, +0.5, -0.5 mV, changed while the switches are open
vdiff diff 0 pwl(0 {-vhalf} {first+1n} {-vhalf} {first+1.1n} {vhalf}
+ {t1+1n} {vhalf} {t1+1.1n} {-vhalf})
bdrive_np drv_np 0 v={vcmn}+v(diff)
bdrive_nn drv_nn 0 v={vcmn}-v(diff)
bdrive_pp drv_pp 0 v={vcmp}+v(diff)
bdrive_pn drv_pn 0 v={vcmp}-v(diff)

* source resistance and switch onto each held plate
* The switch is a thick-oxide NMOS with a 3.3 V gate because 1.8 V switches
* barely conduct at 0.88 V with a 1.62 V supply at -40 C. Its charge injection
* lowers the held common mode by about 20 mV and leaves about 0.51 mV held.
.subckt hold drive top track vss
rsrc drive sw 50
xsw sw track top vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xc top vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
.ends

xhold_np drv_np inp_n track vss hold
xhold_nn drv_nn inn_n track vss hold
xhold_pp drv_pp inp_p track vss hold
xhold_pn drv_pn inn_p track vss hold

* rail load as in adc_core: twelve bit latches and 25 fF of wire (estimate)
* The latches run from their own supply, so the energy figures stay the comparators'.
.subckt rail_load dp dn vdd vss
vclr clr vss {vdd}
vptr ptr vss 0
xu5 ptr dp dn vss d5b clr u5 u5b u5_rd vdd vss bitlatch
xd5 ptr dn dp vss u5b clr d5 d5b d5_rd vdd vss bitlatch
xu4 ptr dp dn vss d4b clr u4 u4b u4_rd vdd vss bitlatch
xd4 ptr dn dp vss u4b clr d4 d4b d4_rd vdd vss bitlatch
xu3 ptr dp dn vss d3b clr u3 u3b u3_rd vdd vss bitlatch
xd3 ptr dn dp vss u3b clr d3 d3b d3_rd vdd vss bitlatch
xu2 ptr dp dn vss d2b clr u2 u2b u2_rd vdd vss bitlatch
xd2 ptr dn dp vss u2b clr d2 d2b d2_rd vdd vss bitlatch
xu1 ptr dp dn vss d1b clr u1 u1b u1_rd vdd vss bitlatch
xd1 ptr dn dp vss u1b clr d1 d1b d1_rd vdd vss bitlatch
xu0 ptr dp dn vss d0b clr u0 u0b u0_rd vdd vss bitlatch
xd0 ptr dn dp vss u0b clr d0 d0b d0_rd vdd vss bitlatch
cwp dp vss 25f
cwn dn vss 25f
.ends

* comparators with the rail load, and the fine one's output stage with its bridge and wiring load
vdd_l vddl 0 {vdd}
xcmp_n inp_n inn_n clk dp_n dn_n vddn vss sacmp
xcmp_p inp_p inn_p clk outp_p outn_p dp_p dn_p vddp vss sacmp_p
xrail_n dp_n dn_n vddl vss rail_load
xrail_p dp_p dn_p vddl vss rail_load
xload3 outp_p vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload4 outn_p vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1

.ic v(inp_n)={vcmn-vhalf} v(inn_n)={vcmn+vhalf} v(inp_p)={vcmp-vhalf} v(inn_p)={vcmp+vhalf}
* The output stage's set nodes float while the strobe is low, so the operating point
* leaves them anywhere. They start from the decision that the first strobe repeats.
.ic v(xcmp_p.sp)={vdd} v(xcmp_p.sn)=0

.control
set num_threads=1
save clk vddn vdd_n#branch vdd_p#branch outp_p outn_p inp_n inn_n inp_p inn_p
+ dp_n dn_n dp_p dn_p
tran 5p 21n

let vsup = v(vddn)[0]
let vmid = vsup / 2
let failed = 0
let wrong = 0

* Strobe 1 holds +0.5 mV and strobe 2 -0.5 mV. The delay runs to the later of
* the two outputs, so that both already show the decision.

* NMOS input
* The coarse comparator has no output stage: its bit latches read the rails. Its
* decision delay is the strobe to the rising rail at half supply, the later of the
* two strobes, and a decision is wrong unless that rail is the right one and the
* other rail stays below half supply until the strobe ends.
let tc1 = -1
let tc2 = -1
let q = 1
meas tran tc1 when v(clk)=$&vmid rise=1 td=8n
meas tran tc2 when v(clk)=$&vmid rise=1 td=14n
meas tran q integ i(vdd_n) from=8.1n to=20.6n
if tc1 < 0 or tc2 < 0 or q >= 0
  let failed = failed + 1
end
let energy_n = -0.5e15 * q * vsup

let rails_n = v(dp_n) + v(dn_n)
let r1 = -1
let r2 = -1
meas tran r1 when rails_n=$&vmid rise=1 td=8.2n
meas tran r2 when rails_n=$&vmid rise=1 td=14.45n
if r1 < 0 or r2 < 0
  let failed = failed + 1
end
let rail_n = 1e9 * max(r1 - tc1, r2 - tc2)
let delay_n = rail_n

* rails just before each strobe ends
let dp1 = -1
let dn1max = 99
let dn2 = -1
let dp2max = 99
meas tran dp1 find v(dp_n) at=11.2n
meas tran dn1max max v(dn_n) from=8.2n to=11.2n
meas tran dn2 find v(dn_n) at=17.45n
meas tran dp2max max v(dp_n) from=14.45n to=17.45n
if dp1 < vmid or dn1max > vmid
  let wrong = wrong + 1
end
if dn2 < vmid or dp2max > vmid
  let wrong = wrong + 1
end

* held difference moved by the decision
meas tran ka find v(inp_n) at=8.2n
meas tran kb find v(inn_n) at=8.2n
meas tran kc find v(inp_n) at=11.2n
meas tran kd find v(inn_n) at=11.2n
let kick_n = 1e6 * abs((kc - kd) - (ka - kb))

* PMOS input
let tc1 = -1
let tc2 = -1
let up1 = -1
let dn1 = -1
let up2 = -1
let dn2 = -1
let q = 1
meas tran tc1 when v(clk)=$&vmid rise=1 td=8n
meas tran tc2 when v(clk)=$&vmid rise=1 td=14n
meas tran up1 when v(outp_p)=$&vmid cross=1 td=8.2n
meas tran dn1 when v(outn_p)=$&vmid cross=1 td=8.2n
meas tran up2 when v(outn_p)=$&vmid cross=1 td=14.45n
meas tran dn2 when v(outp_p)=$&vmid cross=1 td=14.45n
meas tran q integ i(vdd_p) from=8.1n to=20.6n
if tc1 < 0 or tc2 < 0 or up1 < 0 or dn1 < 0 or up2 < 0 or dn2 < 0 or q >= 0
  let failed = failed + 1
end
let delay_p = 1e9 * max(max(up1, dn1) - tc1, max(up2, dn2) - tc2)
let energy_p = -0.5e15 * q * vsup

let rails_p = v(dp_p) + v(dn_p)
let r1 = -1
let r2 = -1
meas tran r1 when rails_p=$&vmid rise=1 td=8.2n
meas tran r2 when rails_p=$&vmid rise=1 td=14.45n
if r1 < 0 or r2 < 0
  let failed = failed + 1
end
let rail_p = 1e9 * max(r1 - tc1, r2 - tc2)

* read at each strobe fall and again just before the next strobe
meas tran op1 find v(outp_p) at=11.33n
meas tran on1 find v(outn_p) at=11.33n
meas tran op1h find v(outp_p) at=14.4n
meas tran on1h find v(outn_p) at=14.4n
meas tran op2 find v(outp_p) at=17.58n
meas tran on2 find v(outn_p) at=17.58n
meas tran op2h find v(outp_p) at=20.65n
meas tran on2h find v(outn_p) at=20.65n
if op1 < vmid or on1 > vmid or op1h < vmid or on1h > vmid
  let wrong = wrong + 1
end
if op2 > vmid or on2 < vmid or op2h > vmid or on2h < vmid
  let wrong = wrong + 1
end

* held difference moved by the decision
meas tran ka find v(inp_p) at=8.2n
meas tran kb find v(inn_p) at=8.2n
meas tran kc find v(inp_p) at=11.2n
meas tran kd find v(inn_p) at=11.2n
let kick_p = 1e6 * abs((kc - kd) - (ka - kb))

echo "wrong_decisions = $&wrong"
if failed > 0
  echo "error: $&failed comparators gave no complete transition, no delay or energy printed"
else
  echo "delay_n_ns = $&delay_n"
  echo "delay_p_ns = $&delay_p"
  echo "rail_n_ns = $&rail_n"
  echo "rail_p_ns = $&rail_p"
  echo "energy_n_fj = $&energy_n"
  echo "energy_p_fj = $&energy_p"
  echo "kickback_n_uv = $&kick_n"
  echo "kickback_p_uv = $&kick_p"
end
.endc
.end
