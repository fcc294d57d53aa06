v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -680 0 0 {name=p1 lab=ptr}
C {ipin.sym} 0 -640 0 0 {name=p2 lab=own}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=other}
C {ipin.sym} 0 -560 0 0 {name=p4 lab=frc}
C {ipin.sym} 0 -520 0 0 {name=p5 lab=inh_b}
C {ipin.sym} 0 -480 0 0 {name=p6 lab=clr}
C {opin.sym} 0 -440 0 0 {name=p7 lab=q}
C {opin.sym} 0 -400 0 0 {name=p8 lab=qb}
C {iopin.sym} 0 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 -320 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ptr}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {set: the pointer next to x, so no rail or force reaches x while it is low} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=own}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {set: lvt, conducts early on the rising rail; 1 um keeps the rail's fan-out light} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=other_b}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=s3}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {set: shut once the other rail has risen} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=frc}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=s3}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {tie force: not on the decision path} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=s3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=inh_b}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {set: open while the partner is clear; stack 1.5 um for 0.3 ns at ss_cold} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=other}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=other_b}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=vdd}
T {other rail inverted: weak PMOS, low threshold} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l25 lab=other_b}
C {lab_pin.sym} 380 250 0 0 {name=l26 lab=other}
C {lab_pin.sym} 420 280 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l28 lab=vss}
T {lvt, so a part-way rail already closes M3} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M8 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 250 0 0 {name=l30 lab=q}
C {lab_pin.sym} 820 280 0 1 {name=l31 lab=x}
C {lab_pin.sym} 820 250 0 1 {name=l32 lab=vdd}
T {keeper: weak, the stack overrides it} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l33 lab=x}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=q}
C {lab_pin.sym} 1220 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l36 lab=vss}
T {holds x low once set} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l37 lab=q}
C {lab_pin.sym} 1580 250 0 0 {name=l38 lab=clr}
C {lab_pin.sym} 1620 280 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 250 0 1 {name=l40 lab=vss}
T {clear: overrides M11 at every corner (1 um does not at tt)} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=x}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=q}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vdd}
T {q driver: switch input and wire in 0.1 ns} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l45 lab=q}
C {lab_pin.sym} 380 500 0 0 {name=l46 lab=x}
C {lab_pin.sym} 420 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l48 lab=vss}
T {q falls only in a clear, minimum} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l50 lab=q}
C {lab_pin.sym} 820 530 0 1 {name=l51 lab=qb}
C {lab_pin.sym} 820 500 0 1 {name=l52 lab=vdd}
T {qb rises only in a clear} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l53 lab=qb}
C {lab_pin.sym} 1180 500 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1220 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l56 lab=vss}
T {qb driver: falls one stage behind q} 1260 440 0 0 0.2 0.2 {}
T {Bit latch: x falls when ptr, inh_b, own and not other (or frc) all hold, q = not x, qb = not q.} 0 -860 0 0 0.3 0.3 {}
T {Up latches tie frc to vss. inh_b is the partner's qb, so a set partner blocks this side.} 0 -820 0 0 0.3 0.3 {}
