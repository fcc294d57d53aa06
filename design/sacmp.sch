v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -680 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -640 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=clk}
C {opin.sym} 0 -500 0 0 {name=p8 lab=dp}
C {opin.sym} 0 -480 0 0 {name=p9 lab=dn}
C {iopin.sym} 0 -460 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -420 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=an}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {output reset: settles in the low phase} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ap}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=an}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {latch PMOS: restores the losing node} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=an}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=ap}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {latch PMOS: matched to M5} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=ap}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {output reset: matched to M7} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=vdd}
T {drain reset: no memory of the last decision} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=an}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=ap}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=xn}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=vss}
T {latch NMOS: lvt, regenerates at 1.62 V} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l25 lab=ap}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=an}
C {lab_pin.sym} 820 280 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 820 250 0 1 {name=l28 lab=vss}
T {latch NMOS: matched to M3} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1220 280 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=vdd}
T {drain reset: matched to M9} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M1 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=xn}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vss}
T {input pair: offset 2.6 mV, lvt for 0.75 V common mode} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=M2 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 380 500 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 420 530 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 420 500 0 1 {name=l40 lab=vss}
T {input pair: matched to M1} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M0 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -20 750 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 780 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l44 lab=vss}
T {tail: headroom at 0.75 V common mode, ss_cold} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 0 1030 0 1 {name=l46 lab=vss}
T {integration cap: noise 330 uV at 85 C} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l47 lab=xp}
C {lab_pin.sym} 400 1030 0 1 {name=l48 lab=vss}
T {integration cap: matched to C1} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=an}
C {lab_pin.sym} 1820 30 0 1 {name=l51 lab=dp}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=vdd}
T {rail: 4 um for twelve bit latches and 25 fF of wire} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l53 lab=dp}
C {lab_pin.sym} 2180 0 0 0 {name=l54 lab=an}
C {lab_pin.sym} 2220 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l56 lab=vss}
T {rail reset: 2 um, below 0.3 V 0.48 ns after the pin's edge at ff_hot} 2260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l58 lab=ap}
C {lab_pin.sym} 2620 30 0 1 {name=l59 lab=dn}
C {lab_pin.sym} 2620 0 0 1 {name=l60 lab=vdd}
T {rail: matched to M11} 2660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 2980 0 0 0 {name=l62 lab=ap}
C {lab_pin.sym} 3020 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l64 lab=vss}
T {rail: matched to M12} 3060 -60 0 0 0.2 0.2 {}
T {NMOS-input StrongARM, evaluates while clk is high. an falls first when inp > inn, and dp rises.} 0 -760 0 0 0.3 0.3 {}
