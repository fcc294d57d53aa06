v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dynamp: integrating dynamic residue amplifier} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=oap}
C {opin.sym} -400 120 0 0 {name=p4 lab=oan}
C {opin.sym} -400 160 0 0 {name=p5 lab=obp}
C {opin.sym} -400 200 0 0 {name=p6 lab=obn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rst}
C {ipin.sym} -400 320 0 0 {name=p9 lab=sela}
C {ipin.sym} -400 360 0 0 {name=p10 lab=selb}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vrefa}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {pair, tail and reset} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l17 lab=vss}
T {pair: lvt for headroom at 0.88 V, W L = 8 um2 for offset} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l18 lab=outp}
C {lab_pin.sym} -20 100 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 20 130 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 20 100 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M3 L=0.35 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l22 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=tailg}
C {lab_pin.sym} 20 230 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l25 lab=vss}
T {tail: degenerates the pair to gm/ID near 6.8, lvt tracks it} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M4 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=vrefa}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=rstb}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 20 300 0 0 {name=l29 lab=vdd}
T {reset: array to vrefa within 5 ns at ss_cold} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M5 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l30 lab=vrefa}
C {lab_pin.sym} -20 400 0 0 {name=l31 lab=rstb}
C {lab_pin.sym} 20 430 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 20 400 0 0 {name=l33 lab=vdd}
T {output transmission gates} 800 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M6 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l34 lab=oap}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=sela}
C {lab_pin.sym} 820 30 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 820 0 0 0 {name=l37 lab=vss}
T {switches: lvt, at most 510 ohm at ss_cold 1.62 V} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=M7 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 780 100 0 0 {name=l39 lab=selab}
C {lab_pin.sym} 820 130 0 0 {name=l40 lab=oap}
C {lab_pin.sym} 820 100 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M8 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l42 lab=oan}
C {lab_pin.sym} 780 200 0 0 {name=l43 lab=sela}
C {lab_pin.sym} 820 230 0 0 {name=l44 lab=outn}
C {lab_pin.sym} 820 200 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M9 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 780 300 0 0 {name=l47 lab=selab}
C {lab_pin.sym} 820 330 0 0 {name=l48 lab=oan}
C {lab_pin.sym} 820 300 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=M10 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l50 lab=obp}
C {lab_pin.sym} 780 400 0 0 {name=l51 lab=selb}
C {lab_pin.sym} 820 430 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 820 400 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=M11 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 780 500 0 0 {name=l55 lab=selbb}
C {lab_pin.sym} 820 530 0 0 {name=l56 lab=obp}
C {lab_pin.sym} 820 500 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M12 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l58 lab=obn}
C {lab_pin.sym} 780 600 0 0 {name=l59 lab=selb}
C {lab_pin.sym} 820 630 0 0 {name=l60 lab=outn}
C {lab_pin.sym} 820 600 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=M13 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 780 700 0 0 {name=l63 lab=selbb}
C {lab_pin.sym} 820 730 0 0 {name=l64 lab=obn}
C {lab_pin.sym} 820 700 0 0 {name=l65 lab=vdd}
T {common-mode detector, vrefa domain} 1600 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M14 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l66 lab=vrefa}
C {lab_pin.sym} 1580 -100 0 0 {name=l67 lab=selab}
C {lab_pin.sym} 1620 -70 0 0 {name=l68 lab=heada}
C {lab_pin.sym} 1620 -100 0 0 {name=l69 lab=vrefa}
T {enables the half on the selected array} 1650 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M15 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l70 lab=heada}
C {lab_pin.sym} 1580 0 0 0 {name=l71 lab=oap}
C {lab_pin.sym} 1620 30 0 0 {name=l72 lab=det}
C {lab_pin.sym} 1620 0 0 0 {name=l73 lab=vrefa}
T {detector: p:n 4:1, held common mode ends near 0.65 V, gain at most 7.3 at ss 1.98 V} 1650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=M16 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l74 lab=det}
C {lab_pin.sym} 1580 100 0 0 {name=l75 lab=oap}
C {lab_pin.sym} 1620 130 0 0 {name=l76 lab=foota}
C {lab_pin.sym} 1620 100 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=M17 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l78 lab=heada}
C {lab_pin.sym} 1580 200 0 0 {name=l79 lab=oan}
C {lab_pin.sym} 1620 230 0 0 {name=l80 lab=det}
C {lab_pin.sym} 1620 200 0 0 {name=l81 lab=vrefa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=M18 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l82 lab=det}
C {lab_pin.sym} 1580 300 0 0 {name=l83 lab=oan}
C {lab_pin.sym} 1620 330 0 0 {name=l84 lab=foota}
C {lab_pin.sym} 1620 300 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M19 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l86 lab=foota}
C {lab_pin.sym} 1580 400 0 0 {name=l87 lab=sela}
C {lab_pin.sym} 1620 430 0 0 {name=l88 lab=foot}
C {lab_pin.sym} 1620 400 0 0 {name=l89 lab=vss}
T {header and footers wide, so the inverters set the trip} 1650 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=M20 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l90 lab=vrefa}
C {lab_pin.sym} 1580 500 0 0 {name=l91 lab=selbb}
C {lab_pin.sym} 1620 530 0 0 {name=l92 lab=headb}
C {lab_pin.sym} 1620 500 0 0 {name=l93 lab=vrefa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=M21 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l94 lab=headb}
C {lab_pin.sym} 1580 600 0 0 {name=l95 lab=obp}
C {lab_pin.sym} 1620 630 0 0 {name=l96 lab=det}
C {lab_pin.sym} 1620 600 0 0 {name=l97 lab=vrefa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 700 0 0 {name=M22 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l98 lab=det}
C {lab_pin.sym} 1580 700 0 0 {name=l99 lab=obp}
C {lab_pin.sym} 1620 730 0 0 {name=l100 lab=footb}
C {lab_pin.sym} 1620 700 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=M23 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l102 lab=headb}
C {lab_pin.sym} 1580 800 0 0 {name=l103 lab=obn}
C {lab_pin.sym} 1620 830 0 0 {name=l104 lab=det}
C {lab_pin.sym} 1620 800 0 0 {name=l105 lab=vrefa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=M24 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l106 lab=det}
C {lab_pin.sym} 1580 900 0 0 {name=l107 lab=obn}
C {lab_pin.sym} 1620 930 0 0 {name=l108 lab=footb}
C {lab_pin.sym} 1620 900 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M25 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l110 lab=footb}
C {lab_pin.sym} 1580 1000 0 0 {name=l111 lab=selb}
C {lab_pin.sym} 1620 1030 0 0 {name=l112 lab=foot}
C {lab_pin.sym} 1620 1000 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=M26 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l114 lab=foot}
C {lab_pin.sym} 1580 1100 0 0 {name=l115 lab=tailg}
C {lab_pin.sym} 1620 1130 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l117 lab=vss}
T {cuts the detector current once the tail is off} 1650 1090 0 0 0.2 0.2 {}
T {detector latch and tail drive} 2400 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l118 lab=det}
C {lab_pin.sym} 2380 0 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 2420 30 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l121 lab=vss}
T {clears det while en is low} 2450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l122 lab=vrefa}
C {lab_pin.sym} 2380 100 0 0 {name=l123 lab=det1}
C {lab_pin.sym} 2420 130 0 0 {name=l124 lab=hold}
C {lab_pin.sym} 2420 100 0 0 {name=l125 lab=vrefa}
T {latches det high once it trips} 2450 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l126 lab=hold}
C {lab_pin.sym} 2380 200 0 0 {name=l127 lab=enb}
C {lab_pin.sym} 2420 230 0 0 {name=l128 lab=det}
C {lab_pin.sym} 2420 200 0 0 {name=l129 lab=vrefa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l130 lab=vrefa}
C {lab_pin.sym} 2380 300 0 0 {name=l131 lab=det}
C {lab_pin.sym} 2420 330 0 0 {name=l132 lab=det1}
C {lab_pin.sym} 2420 300 0 0 {name=l133 lab=vrefa}
T {equal widths: switches early} 2450 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l134 lab=det1}
C {lab_pin.sym} 2380 400 0 0 {name=l135 lab=det}
C {lab_pin.sym} 2420 430 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=M32 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l138 lab=vrefa}
C {lab_pin.sym} 2380 500 0 0 {name=l139 lab=det1}
C {lab_pin.sym} 2420 530 0 0 {name=l140 lab=det2}
C {lab_pin.sym} 2420 500 0 0 {name=l141 lab=vrefa}
T {drives the NOR inputs} 2450 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l142 lab=det2}
C {lab_pin.sym} 2380 600 0 0 {name=l143 lab=det1}
C {lab_pin.sym} 2420 630 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=M34 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l146 lab=vrefa}
C {lab_pin.sym} 2380 700 0 0 {name=l147 lab=en}
C {lab_pin.sym} 2420 730 0 0 {name=l148 lab=enb}
C {lab_pin.sym} 2420 700 0 0 {name=l149 lab=vrefa}
T {en is a vdd signal, so its inverter runs from vrefa} 2450 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l150 lab=enb}
C {lab_pin.sym} 2380 800 0 0 {name=l151 lab=en}
C {lab_pin.sym} 2420 830 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=M36 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l154 lab=vrefa}
C {lab_pin.sym} 2380 900 0 0 {name=l155 lab=enb}
C {lab_pin.sym} 2420 930 0 0 {name=l156 lab=nor}
C {lab_pin.sym} 2420 900 0 0 {name=l157 lab=vrefa}
T {tail gate high at vrefa, not vdd} 2450 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=M37 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l158 lab=nor}
C {lab_pin.sym} 2380 1000 0 0 {name=l159 lab=det2}
C {lab_pin.sym} 2420 1030 0 0 {name=l160 lab=tailg}
C {lab_pin.sym} 2420 1000 0 0 {name=l161 lab=vrefa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l162 lab=tailg}
C {lab_pin.sym} 2380 1100 0 0 {name=l163 lab=det2}
C {lab_pin.sym} 2420 1130 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 2420 1100 0 0 {name=l165 lab=vss}
T {turns the tail off in about 0.2 ns} 2450 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l166 lab=tailg}
C {lab_pin.sym} 2380 1200 0 0 {name=l167 lab=enb}
C {lab_pin.sym} 2420 1230 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l169 lab=vss}
T {reset and select drivers, vdd domain} 3200 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l171 lab=rst}
C {lab_pin.sym} 3220 30 0 0 {name=l172 lab=rst1}
C {lab_pin.sym} 3220 0 0 0 {name=l173 lab=vdd}
T {three stages: the array switch opens before reset} 3250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 70 0 0 {name=l174 lab=rst1}
C {lab_pin.sym} 3180 100 0 0 {name=l175 lab=rst}
C {lab_pin.sym} 3220 130 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 3220 100 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 3180 200 0 0 {name=l179 lab=rst1}
C {lab_pin.sym} 3220 230 0 0 {name=l180 lab=rst2}
C {lab_pin.sym} 3220 200 0 0 {name=l181 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l182 lab=rst2}
C {lab_pin.sym} 3180 300 0 0 {name=l183 lab=rst1}
C {lab_pin.sym} 3220 330 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 3220 300 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 3180 400 0 0 {name=l187 lab=rst2}
C {lab_pin.sym} 3220 430 0 0 {name=l188 lab=rstb}
C {lab_pin.sym} 3220 400 0 0 {name=l189 lab=vdd}
T {drives both reset gates} 3250 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 470 0 0 {name=l190 lab=rstb}
C {lab_pin.sym} 3180 500 0 0 {name=l191 lab=rst2}
C {lab_pin.sym} 3220 530 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 3220 500 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=M46 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 3180 600 0 0 {name=l195 lab=sela}
C {lab_pin.sym} 3220 630 0 0 {name=l196 lab=selab}
C {lab_pin.sym} 3220 600 0 0 {name=l197 lab=vdd}
T {drives the 40 um switch PMOS} 3250 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 670 0 0 {name=l198 lab=selab}
C {lab_pin.sym} 3180 700 0 0 {name=l199 lab=sela}
C {lab_pin.sym} 3220 730 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 3220 700 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 3180 800 0 0 {name=l203 lab=selb}
C {lab_pin.sym} 3220 830 0 0 {name=l204 lab=selbb}
C {lab_pin.sym} 3220 800 0 0 {name=l205 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 900 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 870 0 0 {name=l206 lab=selbb}
C {lab_pin.sym} 3180 900 0 0 {name=l207 lab=selb}
C {lab_pin.sym} 3220 930 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 3220 900 0 0 {name=l209 lab=vss}
