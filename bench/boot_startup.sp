bootsw start-up from a supply ramp, input at 1.4 V

* supply ramp and references
vsup vdd 0 pwl(0 0 1u {vdd})
vrp vrefp 0 1.45
vrn vrefn 0 0.35
vcm vcm 0 0.9
vcal cal 0 0

* clock buffer on the ramping supply
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 15.5n 100n)
xb1p smpb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n smpb clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p smp smpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2n smp smpb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input through half of the differential source, stepped down to 0.9 V and 0.4 V for Ron
vsig src 0 pwl(0 1.4 1560n 1.4 1560.1n 0.9 1660n 0.9 1660.1n 0.4)
rsrc src in 50

* Ron probe, which follows the input until 1450 ns and then draws about 0.3 mA from top
vprb prb 0 pwl(0 1.4 1450n 1.4 1450.1n 1.1 1560n 1.1 1560.1n 0.6 1660n 0.6 1660.1n 0.1)
rprb top prb 1k

xdut in top vcm smp cal vdd 0 bootsw
xarr top vdd vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vrefp vrefn vdd 0 cdac6
cwire top 0 100f

.control
set num_threads=1
save v(in) v(top) v(prb) v(smp) v(vcm) v(vdd) v(xdut.cbc) v(xdut.cbm) v(xdut.ctc) v(xdut.ctm) v(xdut.enc) v(xdut.encd) v(xdut.enm) v(xdut.enmd) v(xdut.gc) v(xdut.gm) v(xdut.pgc) v(xdut.pgm)
tran 0.1n 1750n 0 0.5n

* gate drive at the end of the first track after the ramp and of a late one
let drive = v(xdut.gm) - v(in)
let drive_first_v = -1
let steady_drive_v = -1
meas tran drive_first_v find drive at=1035n
meas tran steady_drive_v find drive at=1435n
if drive_first_v > 0 and steady_drive_v > 0.5
  let first_track_ratio = drive_first_v / steady_drive_v
  echo "first_track_ratio = $&first_track_ratio"
else
  echo "gate drive not measured"
end

* Ron at the end of track, from the probe current
let ron = (v(in) - v(top)) * 1k / (v(top) - v(prb))
meas tran ron_1v4_ohm find ron at=1535n
meas tran ron_0v9_ohm find ron at=1635n
meas tran ron_0v4_ohm find ron at=1735n

* Only pairs that touch a boosted or floating net are listed, because every other
* net of the cell is driven between the rails.
let stress = vector(38) * 0
let stress[0] = vecmax(abs(v(xdut.cbc)-v(xdut.ctc)))
let stress[1] = vecmax(abs(v(xdut.cbc)-v(xdut.enc)))
let stress[2] = vecmax(abs(v(xdut.cbc)-v(xdut.encd)))
let stress[3] = vecmax(abs(v(xdut.cbc)-v(xdut.gc)))
let stress[4] = vecmax(abs(v(xdut.cbc)-v(xdut.pgc)))
let stress[5] = vecmax(abs(v(xdut.cbc)-v(top)))
let stress[6] = vecmax(abs(v(xdut.cbc)-v(vcm)))
let stress[7] = vecmax(abs(v(xdut.cbc)))
let stress[8] = vecmax(abs(v(xdut.cbm)-v(xdut.ctm)))
let stress[9] = vecmax(abs(v(xdut.cbm)-v(xdut.enm)))
let stress[10] = vecmax(abs(v(xdut.cbm)-v(xdut.enmd)))
let stress[11] = vecmax(abs(v(xdut.cbm)-v(xdut.gm)))
let stress[12] = vecmax(abs(v(xdut.cbm)-v(in)))
let stress[13] = vecmax(abs(v(xdut.cbm)-v(xdut.pgm)))
let stress[14] = vecmax(abs(v(xdut.cbm)-v(top)))
let stress[15] = vecmax(abs(v(xdut.cbm)))
let stress[16] = vecmax(abs(v(xdut.ctc)-v(xdut.gc)))
let stress[17] = vecmax(abs(v(xdut.ctc)-v(xdut.pgc)))
let stress[18] = vecmax(abs(v(xdut.ctc)-v(vdd)))
let stress[19] = vecmax(abs(v(xdut.ctm)-v(xdut.gm)))
let stress[20] = vecmax(abs(v(xdut.ctm)-v(xdut.pgm)))
let stress[21] = vecmax(abs(v(xdut.ctm)-v(vdd)))
let stress[22] = vecmax(abs(v(xdut.enc)-v(xdut.gc)))
let stress[23] = vecmax(abs(v(xdut.enc)-v(xdut.pgc)))
let stress[24] = vecmax(abs(v(xdut.enm)-v(xdut.gm)))
let stress[25] = vecmax(abs(v(xdut.enm)-v(xdut.pgm)))
let stress[26] = vecmax(abs(v(xdut.gc)-v(xdut.pgc)))
let stress[27] = vecmax(abs(v(xdut.gc)-v(top)))
let stress[28] = vecmax(abs(v(xdut.gc)-v(vcm)))
let stress[29] = vecmax(abs(v(xdut.gc)-v(vdd)))
let stress[30] = vecmax(abs(v(xdut.gc)))
let stress[31] = vecmax(abs(v(xdut.gm)-v(in)))
let stress[32] = vecmax(abs(v(xdut.gm)-v(xdut.pgm)))
let stress[33] = vecmax(abs(v(xdut.gm)-v(top)))
let stress[34] = vecmax(abs(v(xdut.gm)-v(vdd)))
let stress[35] = vecmax(abs(v(xdut.gm)))
let stress[36] = vecmax(abs(v(xdut.pgc)))
let stress[37] = vecmax(abs(v(xdut.pgm)))
let max_device_v = vecmax(stress)
echo "max_device_v = $&max_device_v"
.endc
.end
