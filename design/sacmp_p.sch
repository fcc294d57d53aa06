v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -680 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -640 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=clk}
C {opin.sym} 0 -560 0 0 {name=p4 lab=outp}
C {opin.sym} 0 -520 0 0 {name=p5 lab=outn}
C {opin.sym} 0 -500 0 0 {name=p8 lab=dp}
C {opin.sym} 0 -480 0 0 {name=p9 lab=dn}
C {iopin.sym} 0 -460 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -420 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {strobe inverter: drives tail and resets} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M0 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {tail: 1.3 ns decision at 0.85 V, ss_cold} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=clkb}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
T {strobe inverter} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=M1 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 250 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 420 280 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=vdd}
T {input pair: offset 4 mV, lvt for 0.85 V common mode} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=M2 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 780 250 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 820 280 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 820 250 0 1 {name=l20 lab=vdd}
T {input pair: matched to M1} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=xn}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=vss}
T {drain reset: no memory of the last decision} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=M3 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 380 500 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 420 530 0 1 {name=l27 lab=bn}
C {lab_pin.sym} 420 500 0 1 {name=l28 lab=vdd}
T {latch PMOS: lvt, regenerates at 1.62 V} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 780 500 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 820 530 0 1 {name=l31 lab=bp}
C {lab_pin.sym} 820 500 0 1 {name=l32 lab=vdd}
T {latch PMOS: matched to M3} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 1180 500 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 1220 530 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l36 lab=vss}
T {drain reset: matched to M9} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l37 lab=bn}
C {lab_pin.sym} -20 750 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 20 780 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l40 lab=vss}
T {output reset: settles in the low phase} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 750 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 380 750 0 0 {name=l42 lab=bp}
C {lab_pin.sym} 420 780 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 750 0 1 {name=l44 lab=vss}
T {latch NMOS: lvt, regenerates at 1.62 V} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 750 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l45 lab=bp}
C {lab_pin.sym} 780 750 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 820 780 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 750 0 1 {name=l48 lab=vss}
T {latch NMOS: matched to M5} 860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l49 lab=bp}
C {lab_pin.sym} 1180 750 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 1220 780 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l52 lab=vss}
T {output reset: matched to M7} 1260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 1820 30 0 1 {name=l55 lab=ep}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=vdd}
T {buffer: holds ep on the losing side, minimum} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l57 lab=ep}
C {lab_pin.sym} 2180 0 0 0 {name=l58 lab=bp}
C {lab_pin.sym} 2220 30 0 1 {name=l59 lab=fp}
C {lab_pin.sym} 2220 0 0 1 {name=l60 lab=vss}
T {buffer: 2 um for the rail inverter, through M33} 2260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 2620 30 0 1 {name=l63 lab=en}
C {lab_pin.sym} 2620 0 0 1 {name=l64 lab=vdd}
T {buffer: matched to M11} 2660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l65 lab=en}
C {lab_pin.sym} 2980 0 0 0 {name=l66 lab=bn}
C {lab_pin.sym} 3020 30 0 1 {name=l67 lab=fn}
C {lab_pin.sym} 3020 0 0 1 {name=l68 lab=vss}
T {buffer: matched to M12, through M34} 3060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l117 lab=sp}
C {lab_pin.sym} 1780 250 0 0 {name=l118 lab=dp}
C {lab_pin.sym} 1820 280 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1820 250 0 1 {name=l120 lab=vss}
T {sets outp once dp has risen} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 250 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2180 250 0 0 {name=l122 lab=clkb}
C {lab_pin.sym} 2220 280 0 1 {name=l123 lab=cp}
C {lab_pin.sym} 2220 250 0 1 {name=l124 lab=vdd}
T {clears sp at the start of each strobe} 2260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 250 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l125 lab=cp}
C {lab_pin.sym} 2580 250 0 0 {name=l126 lab=dp}
C {lab_pin.sym} 2620 280 0 1 {name=l127 lab=sp}
C {lab_pin.sym} 2620 250 0 1 {name=l128 lab=vdd}
T {clear stops once dp is up; part-way keeps it} 2660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 250 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2980 250 0 0 {name=l130 lab=sp}
C {lab_pin.sym} 3020 280 0 1 {name=l131 lab=outp}
C {lab_pin.sym} 3020 250 0 1 {name=l132 lab=vdd}
T {output: drives the wire to the logic} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 250 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 220 0 1 {name=l133 lab=outp}
C {lab_pin.sym} 3380 250 0 0 {name=l134 lab=sp}
C {lab_pin.sym} 3420 280 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3420 250 0 1 {name=l136 lab=vss}
T {output: matched edges for the bridge} 3460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l137 lab=sn}
C {lab_pin.sym} 1780 500 0 0 {name=l138 lab=dn}
C {lab_pin.sym} 1820 530 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l140 lab=vss}
T {sets outn once dn has risen} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2180 500 0 0 {name=l142 lab=clkb}
C {lab_pin.sym} 2220 530 0 1 {name=l143 lab=cn}
C {lab_pin.sym} 2220 500 0 1 {name=l144 lab=vdd}
T {clears sn at the start of each strobe} 2260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l145 lab=cn}
C {lab_pin.sym} 2580 500 0 0 {name=l146 lab=dn}
C {lab_pin.sym} 2620 530 0 1 {name=l147 lab=sn}
C {lab_pin.sym} 2620 500 0 1 {name=l148 lab=vdd}
T {clear stops once dn is up; part-way keeps it} 2660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2980 500 0 0 {name=l150 lab=sn}
C {lab_pin.sym} 3020 530 0 1 {name=l151 lab=outn}
C {lab_pin.sym} 3020 500 0 1 {name=l152 lab=vdd}
T {output: drives the wire to the logic} 3060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 500 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 470 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 3380 500 0 0 {name=l154 lab=sn}
C {lab_pin.sym} 3420 530 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3420 500 0 1 {name=l156 lab=vss}
T {output: matched edges for the bridge} 3460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1780 750 0 0 {name=l102 lab=ep}
C {lab_pin.sym} 1820 780 0 1 {name=l103 lab=dp}
C {lab_pin.sym} 1820 750 0 1 {name=l104 lab=vdd}
T {rail: 4 um for twelve bit latches and 25 fF of wire} 1860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 750 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 720 0 1 {name=l105 lab=dp}
C {lab_pin.sym} 2180 750 0 0 {name=l106 lab=ep}
C {lab_pin.sym} 2220 780 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2220 750 0 1 {name=l108 lab=vss}
T {rail reset: 2 um, below 0.3 V 0.39 ns after the pin's edge at ff_hot} 2260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 750 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 720 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2580 750 0 0 {name=l110 lab=en}
C {lab_pin.sym} 2620 780 0 1 {name=l111 lab=dn}
C {lab_pin.sym} 2620 750 0 1 {name=l112 lab=vdd}
T {rail: matched to M25} 2660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l113 lab=dn}
C {lab_pin.sym} 2980 750 0 0 {name=l114 lab=en}
C {lab_pin.sym} 3020 780 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 3020 750 0 1 {name=l116 lab=vss}
T {rail: matched to M26} 3060 690 0 0 0.2 0.2 {}
T {PMOS-input StrongARM, evaluates while clk is high (clkb low). bp rises first when inp > inn.} 0 -760 0 0 0.3 0.3 {}
T {Rails dp and dn follow bp and bn through two inverters and are low while clk is low; they set the bit latches.} 1800 -640 0 0 0.3 0.3 {}
T {ep and en are NAND(bp, clk) and NAND(bn, clk), so the rails fall two stages after clk rather than four.} 1800 -600 0 0 0.3 0.3 {}
T {Output stage: outp (outn) goes high once dp (dn) has risen in this strobe. sp and sn are cleared} 1800 -760 0 0 0.3 0.3 {}
T {at the start of each strobe and float while clk is low, so an undecided strobe reads as outp = outn} 1800 -720 0 0 0.3 0.3 {}
T {until the next strobe, and the logic then forces the bit's 0 side.} 1800 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=lm31t lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=lm31g lab=clk}
C {lab_pin.sym} 1820 1030 0 1 {name=lm31s lab=ep}
C {lab_pin.sym} 1820 1000 0 1 {name=lm31b lab=vdd}
T {rail reset: lifts ep as clk falls, before bp has; 1 um, 0.08 ns after the strobe at ff_hot} 1860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=lm32t lab=vdd}
C {lab_pin.sym} 2180 1000 0 0 {name=lm32g lab=clk}
C {lab_pin.sym} 2220 1030 0 1 {name=lm32s lab=en}
C {lab_pin.sym} 2220 1000 0 1 {name=lm32b lab=vdd}
T {rail reset: matched to M31} 2260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=lm33t lab=fp}
C {lab_pin.sym} 2580 1000 0 0 {name=lm33g lab=clk}
C {lab_pin.sym} 2620 1030 0 1 {name=lm33s lab=vss}
C {lab_pin.sym} 2620 1000 0 1 {name=lm33b lab=vss}
T {foot: M12 pulls only while clk is high, so M31 never fights it; 2 um keeps the decision at 0.89 ns at ss_cold} 2660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=lm34t lab=fn}
C {lab_pin.sym} 2980 1000 0 0 {name=lm34g lab=clk}
C {lab_pin.sym} 3020 1030 0 1 {name=lm34s lab=vss}
C {lab_pin.sym} 3020 1000 0 1 {name=lm34b lab=vss}
T {foot: matched to M33} 3060 940 0 0 0.2 0.2 {}
