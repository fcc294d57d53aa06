v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -720 0 0 {name=p1 lab=ptr}
C {ipin.sym} 0 -680 0 0 {name=p2 lab=own}
C {ipin.sym} 0 -640 0 0 {name=p3 lab=other}
C {ipin.sym} 0 -600 0 0 {name=p4 lab=frc}
C {ipin.sym} 0 -560 0 0 {name=p5 lab=inh_b}
C {ipin.sym} 0 -520 0 0 {name=p6 lab=clr}
C {opin.sym} 0 -480 0 0 {name=p7 lab=q}
C {opin.sym} 0 -440 0 0 {name=p8 lab=qb}
C {opin.sym} 0 -400 0 0 {name=p9 lab=rd}
C {iopin.sym} 0 -360 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 -320 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ptr}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {set: the pointer next to x, so no rail or force reaches x while it is low} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inh_b}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {set: open while the partner is clear} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=own}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=other}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {set: lvt, source on the other rail, so it conducts only while own is a threshold above other} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=s2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=frc}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {tie force: not on the decision path} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=q}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=x}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {keeper: weak, the stack overrides it} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=x}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=q}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=vss}
T {holds x low once set} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l25 lab=q}
C {lab_pin.sym} 380 250 0 0 {name=l26 lab=clr}
C {lab_pin.sym} 420 280 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l28 lab=vss}
T {clear: overrides M8 at every corner (1 um does not at tt)} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 250 0 0 {name=l30 lab=x}
C {lab_pin.sym} 820 280 0 1 {name=l31 lab=q}
C {lab_pin.sym} 820 250 0 1 {name=l32 lab=vdd}
T {q driver: switch input and wire in 0.1 ns} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l33 lab=q}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1220 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l36 lab=vss}
T {q falls only in a clear, minimum} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1580 250 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1620 280 0 1 {name=l39 lab=qb}
C {lab_pin.sym} 1620 250 0 1 {name=l40 lab=vdd}
T {qb rises only in a clear} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=qb}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=q}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vss}
T {qb driver: falls one stage behind q} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 420 530 0 1 {name=l47 lab=rd}
C {lab_pin.sym} 420 500 0 1 {name=l48 lab=vdd}
T {rd buffer: 30 fF to the controller within a bit cycle} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l49 lab=rd}
C {lab_pin.sym} 780 500 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 820 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l52 lab=vss}
T {rd buffer, minimum} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1220 530 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=l56 lab=vdd}
T {dummy of M12 on q, so q and qb see the same buffer load} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1580 500 0 0 {name=l58 lab=q}
C {lab_pin.sym} 1620 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l60 lab=vss}
T {dummy of M13 on q} 1660 440 0 0 0.2 0.2 {}
T {Bit latch: x falls when ptr, inh_b and either own above other or frc hold; q = not x, qb = not q, rd = not qb.} 0 -960 0 0 0.3 0.3 {}
T {Up latches tie frc to vss. inh_b is the partner's qb, so a set partner blocks this side.} 0 -920 0 0 0.3 0.3 {}
