v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=top}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=smp}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=cal}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {gating from vdd} -400 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MLN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l1 lab=calb}
C {lab_pin.sym} -280 -70 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -320 -100 0 0 {name=l3 lab=cal}
C {lab_pin.sym} -280 -100 0 1 {name=l4 lab=vss}
T {minimum, static input} -210 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MLP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=l6 lab=calb}
C {lab_pin.sym} -320 -300 0 0 {name=l7 lab=cal}
C {lab_pin.sym} -280 -300 0 1 {name=l8 lab=vdd}
T {minimum, static input} -210 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MNAm L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 470 0 1 {name=l9 lab=enmb}
C {lab_pin.sym} -280 530 0 1 {name=l10 lab=nam}
C {lab_pin.sym} -320 500 0 0 {name=l11 lab=smp}
C {lab_pin.sym} -280 500 0 1 {name=l12 lab=vss}
T {series pair, fast fall of enb} -210 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=MNBm L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l13 lab=nam}
C {lab_pin.sym} -280 730 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -320 700 0 0 {name=l15 lab=calb}
C {lab_pin.sym} -280 700 0 1 {name=l16 lab=vss}
T {series pair, fast fall of enb} -210 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=MPAm L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -280 330 0 1 {name=l18 lab=enmb}
C {lab_pin.sym} -320 300 0 0 {name=l19 lab=smp}
C {lab_pin.sym} -280 300 0 1 {name=l20 lab=vdd}
T {rising enb ends track} -210 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MPBm L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 330 0 1 {name=l22 lab=enmb}
C {lab_pin.sym} 80 300 0 0 {name=l23 lab=calb}
C {lab_pin.sym} 120 300 0 1 {name=l24 lab=vdd}
T {rising enb ends track} 190 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MENm L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l25 lab=enm}
C {lab_pin.sym} 520 530 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l27 lab=enmb}
C {lab_pin.sym} 520 500 0 1 {name=l28 lab=vss}
T {fast fall turns MN off at the sampling edge} 590 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MEPm L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 520 330 0 1 {name=l30 lab=enm}
C {lab_pin.sym} 480 300 0 0 {name=l31 lab=enmb}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vdd}
T {drives MN and the reset delay} 590 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MDNm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l33 lab=enmd}
C {lab_pin.sym} 920 530 0 1 {name=l34 lab=rnm}
C {lab_pin.sym} 880 500 0 0 {name=l35 lab=enm}
C {lab_pin.sym} 920 500 0 1 {name=l36 lab=vss}
T {short, so the falling enable kicks the reset gate little; MRN sets the fall} 990 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MDPm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l37 lab=rdm}
C {lab_pin.sym} 920 330 0 1 {name=l38 lab=enmd}
C {lab_pin.sym} 880 300 0 0 {name=l39 lab=enm}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=vdd}
T {short, MRP sets the delay before the reset} 990 290 0 0 0.2 0.2 {}
T {bootstrap, main path from in; MS, MB and MK sit in an isolated p-well on cbm, MD in one on dsm} -300 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1000 0 0 {name=MSm L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 970 0 1 {name=l41 lab=top}
C {lab_pin.sym} -280 1030 0 1 {name=l42 lab=in}
C {lab_pin.sym} -320 1000 0 0 {name=l43 lab=gm}
C {lab_pin.sym} -280 1000 0 1 {name=l44 lab=cbm}
T {Ron 46 to 54 ohm at every corner, 3x margin} -210 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MBm L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l45 lab=in}
C {lab_pin.sym} 120 1030 0 1 {name=l46 lab=cbm}
C {lab_pin.sym} 80 1000 0 0 {name=l47 lab=gm}
C {lab_pin.sym} 120 1000 0 1 {name=l48 lab=cbm}
T {ties the cap bottom to the input, a fifth of MS} 190 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MRm L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l49 lab=cbm}
C {lab_pin.sym} 520 1030 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 480 1000 0 0 {name=l51 lab=enmd}
C {lab_pin.sym} 520 1000 0 1 {name=l52 lab=vss}
T {resets the cap bottom within hold} 590 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=MDm L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l53 lab=gm}
C {lab_pin.sym} 920 1030 0 1 {name=l54 lab=dsm}
C {lab_pin.sym} 880 1000 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 920 1000 0 1 {name=l56 lab=dsm}
T {gate at vdd, lvt, bulk on its source, wide: drain-source stays below 1.98 V} 990 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1300 0 0 {name=MCm L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -280 1330 0 1 {name=l58 lab=ctm}
C {lab_pin.sym} -320 1300 0 0 {name=l59 lab=gm}
C {lab_pin.sym} -280 1300 0 1 {name=l60 lab=ctm}
T {recharges the cap to vdd in hold} -210 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MTm L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l61 lab=ctm}
C {lab_pin.sym} 120 1330 0 1 {name=l62 lab=gm}
C {lab_pin.sym} 80 1300 0 0 {name=l63 lab=pgm}
C {lab_pin.sym} 120 1300 0 1 {name=l64 lab=ctm}
T {cap to gate, small so that MD outruns it at turn-off} 190 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1300 0 0 {name=MGm L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l65 lab=ctm}
C {lab_pin.sym} 520 1330 0 1 {name=l66 lab=pgm}
C {lab_pin.sym} 480 1300 0 0 {name=l67 lab=gm}
C {lab_pin.sym} 520 1300 0 1 {name=l68 lab=ctm}
T {keeps MT off in hold} 590 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MNm L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 1 {name=l69 lab=pgm}
C {lab_pin.sym} 1320 1330 0 1 {name=l70 lab=cbm}
C {lab_pin.sym} 1280 1300 0 0 {name=l71 lab=enm}
C {lab_pin.sym} 1320 1300 0 1 {name=l72 lab=vss}
T {turns MT on at track start} 1390 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1550 0 0 {name=MKm L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1520 0 1 {name=l73 lab=pgm}
C {lab_pin.sym} 920 1580 0 1 {name=l74 lab=cbm}
C {lab_pin.sym} 880 1550 0 0 {name=l75 lab=gm}
C {lab_pin.sym} 920 1550 0 1 {name=l76 lab=cbm}
T {keeps MT on at high input} 990 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1600 0 0 {name=CBm model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 1570 0 1 {name=l77 lab=ctm}
C {lab_pin.sym} -300 1630 0 1 {name=l78 lab=cbm}
T {1 pF, gate drive 0.96 vdd against the gate load} -210 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=MNAc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l79 lab=encb}
C {lab_pin.sym} 2720 530 0 1 {name=l80 lab=nac}
C {lab_pin.sym} 2680 500 0 0 {name=l81 lab=smp}
C {lab_pin.sym} 2720 500 0 1 {name=l82 lab=vss}
T {series pair, fast fall of enb} 2790 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=MNBc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l83 lab=nac}
C {lab_pin.sym} 2720 730 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2680 700 0 0 {name=l85 lab=cal}
C {lab_pin.sym} 2720 700 0 1 {name=l86 lab=vss}
T {series pair, fast fall of enb} 2790 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MPAc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2720 330 0 1 {name=l88 lab=encb}
C {lab_pin.sym} 2680 300 0 0 {name=l89 lab=smp}
C {lab_pin.sym} 2720 300 0 1 {name=l90 lab=vdd}
T {rising enb ends track} 2790 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=MPBc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 3120 330 0 1 {name=l92 lab=encb}
C {lab_pin.sym} 3080 300 0 0 {name=l93 lab=cal}
C {lab_pin.sym} 3120 300 0 1 {name=l94 lab=vdd}
T {rising enb ends track} 3190 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=MENc L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 470 0 1 {name=l95 lab=enc}
C {lab_pin.sym} 3520 530 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 3480 500 0 0 {name=l97 lab=encb}
C {lab_pin.sym} 3520 500 0 1 {name=l98 lab=vss}
T {fast fall turns MN off at the sampling edge} 3590 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=MEPc L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 3520 330 0 1 {name=l100 lab=enc}
C {lab_pin.sym} 3480 300 0 0 {name=l101 lab=encb}
C {lab_pin.sym} 3520 300 0 1 {name=l102 lab=vdd}
T {drives MN and the reset delay} 3590 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 500 0 0 {name=MDNc L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 470 0 1 {name=l103 lab=encd}
C {lab_pin.sym} 3920 530 0 1 {name=l104 lab=rnc}
C {lab_pin.sym} 3880 500 0 0 {name=l105 lab=enc}
C {lab_pin.sym} 3920 500 0 1 {name=l106 lab=vss}
T {short, so the falling enable kicks the reset gate little; MRN sets the fall} 3990 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 300 0 0 {name=MDPc L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 270 0 1 {name=l107 lab=rdc}
C {lab_pin.sym} 3920 330 0 1 {name=l108 lab=encd}
C {lab_pin.sym} 3880 300 0 0 {name=l109 lab=enc}
C {lab_pin.sym} 3920 300 0 1 {name=l110 lab=vdd}
T {short, MRP sets the delay before the reset} 3990 290 0 0 0.2 0.2 {}
T {bootstrap, calibration copy from vcm; MS, MB and MK sit in an isolated p-well on cbc, MD in one on dsc} 2700 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MSc L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l111 lab=top}
C {lab_pin.sym} 2720 1030 0 1 {name=l112 lab=vcm}
C {lab_pin.sym} 2680 1000 0 0 {name=l113 lab=gc}
C {lab_pin.sym} 2720 1000 0 1 {name=l114 lab=cbc}
T {Ron 46 to 54 ohm at every corner, 3x margin} 2790 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1000 0 0 {name=MBc L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 970 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 3120 1030 0 1 {name=l116 lab=cbc}
C {lab_pin.sym} 3080 1000 0 0 {name=l117 lab=gc}
C {lab_pin.sym} 3120 1000 0 1 {name=l118 lab=cbc}
T {ties the cap bottom to the input, a fifth of MS} 3190 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1000 0 0 {name=MRc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 970 0 1 {name=l119 lab=cbc}
C {lab_pin.sym} 3520 1030 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 3480 1000 0 0 {name=l121 lab=encd}
C {lab_pin.sym} 3520 1000 0 1 {name=l122 lab=vss}
T {resets the cap bottom within hold} 3590 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 1000 0 0 {name=MDc L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 970 0 1 {name=l123 lab=gc}
C {lab_pin.sym} 3920 1030 0 1 {name=l124 lab=dsc}
C {lab_pin.sym} 3880 1000 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 3920 1000 0 1 {name=l126 lab=dsc}
T {gate at vdd, lvt, bulk on its source, wide: drain-source stays below 1.98 V} 3990 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1300 0 0 {name=MCc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2720 1330 0 1 {name=l128 lab=ctc}
C {lab_pin.sym} 2680 1300 0 0 {name=l129 lab=gc}
C {lab_pin.sym} 2720 1300 0 1 {name=l130 lab=ctc}
T {recharges the cap to vdd in hold} 2790 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1300 0 0 {name=MTc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1270 0 1 {name=l131 lab=ctc}
C {lab_pin.sym} 3120 1330 0 1 {name=l132 lab=gc}
C {lab_pin.sym} 3080 1300 0 0 {name=l133 lab=pgc}
C {lab_pin.sym} 3120 1300 0 1 {name=l134 lab=ctc}
T {cap to gate, small so that MD outruns it at turn-off} 3190 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1300 0 0 {name=MGc L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1270 0 1 {name=l135 lab=ctc}
C {lab_pin.sym} 3520 1330 0 1 {name=l136 lab=pgc}
C {lab_pin.sym} 3480 1300 0 0 {name=l137 lab=gc}
C {lab_pin.sym} 3520 1300 0 1 {name=l138 lab=ctc}
T {keeps MT off in hold} 3590 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1300 0 0 {name=MNc L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 1270 0 1 {name=l139 lab=pgc}
C {lab_pin.sym} 4320 1330 0 1 {name=l140 lab=cbc}
C {lab_pin.sym} 4280 1300 0 0 {name=l141 lab=enc}
C {lab_pin.sym} 4320 1300 0 1 {name=l142 lab=vss}
T {turns MT on at track start} 4390 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1550 0 0 {name=MKc L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 1520 0 1 {name=l143 lab=pgc}
C {lab_pin.sym} 3920 1580 0 1 {name=l144 lab=cbc}
C {lab_pin.sym} 3880 1550 0 0 {name=l145 lab=gc}
C {lab_pin.sym} 3920 1550 0 1 {name=l146 lab=cbc}
T {keeps MT on at high input} 3990 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1600 0 0 {name=CBc model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1570 0 1 {name=l147 lab=ctc}
C {lab_pin.sym} 2700 1630 0 1 {name=l148 lab=cbc}
T {1 pF, gate drive 0.96 vdd against the gate load} 2790 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MFPm L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1320 330 0 1 {name=l202 lab=dsm}
C {lab_pin.sym} 1280 300 0 0 {name=l203 lab=enmb}
C {lab_pin.sym} 1320 300 0 1 {name=l204 lab=vdd}
T {raises the discharge source in track} 1390 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MFNm L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l205 lab=dsm}
C {lab_pin.sym} 1320 530 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=l207 lab=enmb}
C {lab_pin.sym} 1320 500 0 1 {name=l208 lab=vss}
T {1 um: sets the gate fall, slow for MD, fast for the sample} 1390 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 300 0 0 {name=MFPc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 270 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4320 330 0 1 {name=l212 lab=dsc}
C {lab_pin.sym} 4280 300 0 0 {name=l213 lab=encb}
C {lab_pin.sym} 4320 300 0 1 {name=l214 lab=vdd}
T {raises the discharge source in track} 4390 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 500 0 0 {name=MFNc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 470 0 1 {name=l215 lab=dsc}
C {lab_pin.sym} 4320 530 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 4280 500 0 0 {name=l217 lab=encb}
C {lab_pin.sym} 4320 500 0 1 {name=l218 lab=vss}
T {1 um: sets the gate fall, slow for MD, fast for the sample} 4390 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MRPm L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l222 lab=rdm}
C {lab_pin.sym} 880 100 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l224 lab=vdd}
T {always on, slows the rise of the reset gate} 990 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=MRPc L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 70 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 3920 130 0 1 {name=l232 lab=rdc}
C {lab_pin.sym} 3880 100 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 3920 100 0 1 {name=l234 lab=vdd}
T {always on, slows the rise of the reset gate} 3990 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MRNm L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l241 lab=rnm}
C {lab_pin.sym} 920 730 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 880 700 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 920 700 0 1 {name=l244 lab=vss}
T {always on, holds the reset through the start of track} 990 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 700 0 0 {name=MRNc L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 670 0 1 {name=l251 lab=rnc}
C {lab_pin.sym} 3920 730 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 3880 700 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 3920 700 0 1 {name=l254 lab=vss}
T {always on, holds the reset through the start of track} 3990 690 0 0 0.2 0.2 {}
