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

* cell ground on a node of its own, so that the device list below can name it
vgnd vss 0 0
xdut in top vcm smp cal vdd vss bootsw
xarr top vdd vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vrefp vrefn vdd 0 cdac6
cwire top 0 100f

.control
set num_threads=1
save v(in) v(top) v(prb) v(smp) v(cal) v(vcm) v(vdd) v(vss)
save v(xdut.calb) v(xdut.nam) v(xdut.enmb) v(xdut.enm) v(xdut.enmd) v(xdut.rdm) v(xdut.rnm) v(xdut.dsm) v(xdut.gm) v(xdut.cbm) v(xdut.ctm) v(xdut.pgm) v(xdut.nac) v(xdut.encb) v(xdut.enc) v(xdut.encd) v(xdut.rdc) v(xdut.rnc) v(xdut.dsc) v(xdut.gc) v(xdut.cbc) v(xdut.ctc) v(xdut.pgc)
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

* Largest gate-source, gate-drain, gate-bulk and drain-source voltage of every
* transistor of the cell over the whole run. Drain and source junctions to the
* substrate are left out, because they break down far above 1.98 V.
set devices = ( )
set devices = ( $devices MLN0 xdut.calb cal vss vss )
set devices = ( $devices MLP0 xdut.calb cal vdd vdd )
set devices = ( $devices MNAm xdut.enmb smp xdut.nam vss )
set devices = ( $devices MNBm xdut.nam xdut.calb vss vss )
set devices = ( $devices MPAm xdut.enmb smp vdd vdd )
set devices = ( $devices MPBm xdut.enmb xdut.calb vdd vdd )
set devices = ( $devices MENm xdut.enm xdut.enmb vss vss )
set devices = ( $devices MEPm xdut.enm xdut.enmb vdd vdd )
set devices = ( $devices MDNm xdut.enmd xdut.enm xdut.rnm vss )
set devices = ( $devices MRNm xdut.rnm vdd vss vss )
set devices = ( $devices MDPm xdut.enmd xdut.enm xdut.rdm vdd )
set devices = ( $devices MRPm xdut.rdm vss vdd vdd )
set devices = ( $devices MFPm xdut.dsm xdut.enmb vdd vdd )
set devices = ( $devices MFNm xdut.dsm xdut.enmb vss vss )
set devices = ( $devices MSm top xdut.gm in xdut.cbm )
set devices = ( $devices MBm in xdut.gm xdut.cbm xdut.cbm )
set devices = ( $devices MRm xdut.cbm xdut.enmd vss vss )
set devices = ( $devices MDm xdut.gm vdd xdut.dsm xdut.dsm )
set devices = ( $devices MCm xdut.ctm xdut.gm vdd xdut.ctm )
set devices = ( $devices MTm xdut.gm xdut.pgm xdut.ctm xdut.ctm )
set devices = ( $devices MGm xdut.pgm xdut.gm xdut.ctm xdut.ctm )
set devices = ( $devices MNm xdut.pgm xdut.enm xdut.cbm vss )
set devices = ( $devices MKm xdut.pgm xdut.gm xdut.cbm xdut.cbm )
set devices = ( $devices MNAc xdut.encb smp xdut.nac vss )
set devices = ( $devices MNBc xdut.nac cal vss vss )
set devices = ( $devices MPAc xdut.encb smp vdd vdd )
set devices = ( $devices MPBc xdut.encb cal vdd vdd )
set devices = ( $devices MENc xdut.enc xdut.encb vss vss )
set devices = ( $devices MEPc xdut.enc xdut.encb vdd vdd )
set devices = ( $devices MDNc xdut.encd xdut.enc xdut.rnc vss )
set devices = ( $devices MRNc xdut.rnc vdd vss vss )
set devices = ( $devices MDPc xdut.encd xdut.enc xdut.rdc vdd )
set devices = ( $devices MRPc xdut.rdc vss vdd vdd )
set devices = ( $devices MFPc xdut.dsc xdut.encb vdd vdd )
set devices = ( $devices MFNc xdut.dsc xdut.encb vss vss )
set devices = ( $devices MSc top xdut.gc vcm xdut.cbc )
set devices = ( $devices MBc vcm xdut.gc xdut.cbc xdut.cbc )
set devices = ( $devices MRc xdut.cbc xdut.encd vss vss )
set devices = ( $devices MDc xdut.gc vdd xdut.dsc xdut.dsc )
set devices = ( $devices MCc xdut.ctc xdut.gc vdd xdut.ctc )
set devices = ( $devices MTc xdut.gc xdut.pgc xdut.ctc xdut.ctc )
set devices = ( $devices MGc xdut.pgc xdut.gc xdut.ctc xdut.ctc )
set devices = ( $devices MNc xdut.pgc xdut.enc xdut.cbc vss )
set devices = ( $devices MKc xdut.pgc xdut.gc xdut.cbc xdut.cbc )
let count = 44
let max_device_v = 0
set worst = none
let i = 0
while i < count
  let k = 5 * i + 1
  set name = $devices[$&k]
  let k = k + 1
  let vd = v($devices[$&k])
  let k = k + 1
  let vg = v($devices[$&k])
  let k = k + 1
  let vs = v($devices[$&k])
  let k = k + 1
  let vb = v($devices[$&k])
  let gs = vecmax(abs(vg - vs))
  let gd = vecmax(abs(vg - vd))
  let gb = vecmax(abs(vg - vb))
  let ds = vecmax(abs(vd - vs))
  echo "$name: gs $&gs gd $&gd gb $&gb ds $&ds"
  foreach pair gs gd gb ds
    if $pair > max_device_v
      let max_device_v = $pair
      set worst = "$name $pair"
    end
  end
  let i = i + 1
end
echo "worst device and pair: $worst"
echo "max_device_v = $&max_device_v"
.endc
.end
