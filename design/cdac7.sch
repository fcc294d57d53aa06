v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac7: fine array, one side} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {ipin.sym} -400 40 0 0 {name=p2 lab=hi6}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hi5}
C {ipin.sym} -400 120 0 0 {name=p4 lab=hi4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=hi3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=hi2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=hi1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=lo6}
C {ipin.sym} -400 320 0 0 {name=p9 lab=lo5}
C {ipin.sym} -400 360 0 0 {name=p10 lab=lo4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=lo3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=lo2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=lo1}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vrefp}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vrefn}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=XC_hi6[31:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l18 lab=top}
C {lab_pin.sym} 0 -170 0 0 {name=l19 lab=b_hi6}
T {32 x 4 fF unit, one half of a split weight} 20 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mhi6_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=hi6}
C {lab_pin.sym} 20 30 0 0 {name=l22 lab=hi6_b}
C {lab_pin.sym} 20 0 0 0 {name=l23 lab=vdd}
T {driver, minimum} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mhi6_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l24 lab=hi6_b}
C {lab_pin.sym} -20 80 0 0 {name=l25 lab=hi6}
C {lab_pin.sym} 20 110 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l27 lab=vss}
T {driver, kit minimum} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mhi6_p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l28 lab=vrefp}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=hi6_b}
C {lab_pin.sym} 20 230 0 0 {name=l30 lab=b_hi6}
C {lab_pin.sym} 20 200 0 0 {name=l31 lab=vdd}
T {reference inverter: settles 1/4 LSB in 1.6 ns} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=Mhi6_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=b_hi6}
C {lab_pin.sym} -20 280 0 0 {name=l33 lab=hi6_b}
C {lab_pin.sym} 20 310 0 0 {name=l34 lab=vrefn}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=vss}
T {half the PMOS, vrefn is near vss} 40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=XC_lo6[31:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l36 lab=top}
C {lab_pin.sym} 500 -170 0 0 {name=l37 lab=b_lo6}
T {32 x 4 fF unit, one half of a split weight} 520 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mlo6_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l39 lab=lo6}
C {lab_pin.sym} 520 30 0 0 {name=l40 lab=lo6_b}
C {lab_pin.sym} 520 0 0 0 {name=l41 lab=vdd}
T {driver, minimum} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=Mlo6_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 50 0 0 {name=l42 lab=lo6_b}
C {lab_pin.sym} 480 80 0 0 {name=l43 lab=lo6}
C {lab_pin.sym} 520 110 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 520 80 0 0 {name=l45 lab=vss}
T {driver, kit minimum} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=Mlo6_p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l46 lab=vrefp}
C {lab_pin.sym} 480 200 0 0 {name=l47 lab=lo6_b}
C {lab_pin.sym} 520 230 0 0 {name=l48 lab=b_lo6}
C {lab_pin.sym} 520 200 0 0 {name=l49 lab=vdd}
T {reference inverter: settles 1/4 LSB in 1.6 ns} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=Mlo6_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l50 lab=b_lo6}
C {lab_pin.sym} 480 280 0 0 {name=l51 lab=lo6_b}
C {lab_pin.sym} 520 310 0 0 {name=l52 lab=vrefn}
C {lab_pin.sym} 520 280 0 0 {name=l53 lab=vss}
T {half the PMOS, vrefn is near vss} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=XC_hi5[15:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l54 lab=top}
C {lab_pin.sym} 1000 -170 0 0 {name=l55 lab=b_hi5}
T {16 x 4 fF unit, one half of a split weight} 1020 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mhi5_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l57 lab=hi5}
C {lab_pin.sym} 1020 30 0 0 {name=l58 lab=hi5_b}
C {lab_pin.sym} 1020 0 0 0 {name=l59 lab=vdd}
T {driver, minimum} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=Mhi5_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 0 0 {name=l60 lab=hi5_b}
C {lab_pin.sym} 980 80 0 0 {name=l61 lab=hi5}
C {lab_pin.sym} 1020 110 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1020 80 0 0 {name=l63 lab=vss}
T {driver, kit minimum} 1040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=Mhi5_p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l64 lab=vrefp}
C {lab_pin.sym} 980 200 0 0 {name=l65 lab=hi5_b}
C {lab_pin.sym} 1020 230 0 0 {name=l66 lab=b_hi5}
C {lab_pin.sym} 1020 200 0 0 {name=l67 lab=vdd}
T {reference inverter: settles 1/4 LSB in 1.6 ns} 1040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=Mhi5_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l68 lab=b_hi5}
C {lab_pin.sym} 980 280 0 0 {name=l69 lab=hi5_b}
C {lab_pin.sym} 1020 310 0 0 {name=l70 lab=vrefn}
C {lab_pin.sym} 1020 280 0 0 {name=l71 lab=vss}
T {half the PMOS, vrefn is near vss} 1040 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=XC_lo5[15:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l72 lab=top}
C {lab_pin.sym} 1500 -170 0 0 {name=l73 lab=b_lo5}
T {16 x 4 fF unit, one half of a split weight} 1520 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mlo5_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l75 lab=lo5}
C {lab_pin.sym} 1520 30 0 0 {name=l76 lab=lo5_b}
C {lab_pin.sym} 1520 0 0 0 {name=l77 lab=vdd}
T {driver, minimum} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 80 0 0 {name=Mlo5_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 50 0 0 {name=l78 lab=lo5_b}
C {lab_pin.sym} 1480 80 0 0 {name=l79 lab=lo5}
C {lab_pin.sym} 1520 110 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1520 80 0 0 {name=l81 lab=vss}
T {driver, kit minimum} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Mlo5_p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l82 lab=vrefp}
C {lab_pin.sym} 1480 200 0 0 {name=l83 lab=lo5_b}
C {lab_pin.sym} 1520 230 0 0 {name=l84 lab=b_lo5}
C {lab_pin.sym} 1520 200 0 0 {name=l85 lab=vdd}
T {reference inverter: settles 1/4 LSB in 1.6 ns} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=Mlo5_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 250 0 0 {name=l86 lab=b_lo5}
C {lab_pin.sym} 1480 280 0 0 {name=l87 lab=lo5_b}
C {lab_pin.sym} 1520 310 0 0 {name=l88 lab=vrefn}
C {lab_pin.sym} 1520 280 0 0 {name=l89 lab=vss}
T {half the PMOS, vrefn is near vss} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -200 0 0 {name=XC_hi4[7:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l90 lab=top}
C {lab_pin.sym} 2000 -170 0 0 {name=l91 lab=b_hi4}
T {8 x 4 fF unit, one half of a split weight} 2020 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mhi4_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l93 lab=hi4}
C {lab_pin.sym} 2020 30 0 0 {name=l94 lab=hi4_b}
C {lab_pin.sym} 2020 0 0 0 {name=l95 lab=vdd}
T {driver, minimum} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=Mhi4_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 50 0 0 {name=l96 lab=hi4_b}
C {lab_pin.sym} 1980 80 0 0 {name=l97 lab=hi4}
C {lab_pin.sym} 2020 110 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2020 80 0 0 {name=l99 lab=vss}
T {driver, kit minimum} 2040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=Mhi4_p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l100 lab=vrefp}
C {lab_pin.sym} 1980 200 0 0 {name=l101 lab=hi4_b}
C {lab_pin.sym} 2020 230 0 0 {name=l102 lab=b_hi4}
C {lab_pin.sym} 2020 200 0 0 {name=l103 lab=vdd}
T {reference inverter, scaled with the units} 2040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=Mhi4_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 0 {name=l104 lab=b_hi4}
C {lab_pin.sym} 1980 280 0 0 {name=l105 lab=hi4_b}
C {lab_pin.sym} 2020 310 0 0 {name=l106 lab=vrefn}
C {lab_pin.sym} 2020 280 0 0 {name=l107 lab=vss}
T {kit minimum} 2040 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -200 0 0 {name=XC_lo4[7:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -230 0 0 {name=l108 lab=top}
C {lab_pin.sym} 2500 -170 0 0 {name=l109 lab=b_lo4}
T {8 x 4 fF unit, one half of a split weight} 2520 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=Mlo4_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l111 lab=lo4}
C {lab_pin.sym} 2520 30 0 0 {name=l112 lab=lo4_b}
C {lab_pin.sym} 2520 0 0 0 {name=l113 lab=vdd}
T {driver, minimum} 2540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 80 0 0 {name=Mlo4_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 50 0 0 {name=l114 lab=lo4_b}
C {lab_pin.sym} 2480 80 0 0 {name=l115 lab=lo4}
C {lab_pin.sym} 2520 110 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 2520 80 0 0 {name=l117 lab=vss}
T {driver, kit minimum} 2540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=Mlo4_p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l118 lab=vrefp}
C {lab_pin.sym} 2480 200 0 0 {name=l119 lab=lo4_b}
C {lab_pin.sym} 2520 230 0 0 {name=l120 lab=b_lo4}
C {lab_pin.sym} 2520 200 0 0 {name=l121 lab=vdd}
T {reference inverter, scaled with the units} 2540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 280 0 0 {name=Mlo4_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 250 0 0 {name=l122 lab=b_lo4}
C {lab_pin.sym} 2480 280 0 0 {name=l123 lab=lo4_b}
C {lab_pin.sym} 2520 310 0 0 {name=l124 lab=vrefn}
C {lab_pin.sym} 2520 280 0 0 {name=l125 lab=vss}
T {kit minimum} 2540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -200 0 0 {name=XC_hi3[3:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -230 0 0 {name=l126 lab=top}
C {lab_pin.sym} 3000 -170 0 0 {name=l127 lab=b_hi3}
T {4 x 4 fF unit, one half of a split weight} 3020 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=Mhi3_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l129 lab=hi3}
C {lab_pin.sym} 3020 30 0 0 {name=l130 lab=hi3_b}
C {lab_pin.sym} 3020 0 0 0 {name=l131 lab=vdd}
T {driver, minimum} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 80 0 0 {name=Mhi3_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 50 0 0 {name=l132 lab=hi3_b}
C {lab_pin.sym} 2980 80 0 0 {name=l133 lab=hi3}
C {lab_pin.sym} 3020 110 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 3020 80 0 0 {name=l135 lab=vss}
T {driver, kit minimum} 3040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=Mhi3_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l136 lab=vrefp}
C {lab_pin.sym} 2980 200 0 0 {name=l137 lab=hi3_b}
C {lab_pin.sym} 3020 230 0 0 {name=l138 lab=b_hi3}
C {lab_pin.sym} 3020 200 0 0 {name=l139 lab=vdd}
T {reference inverter, kit minimum} 3040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 280 0 0 {name=Mhi3_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 250 0 0 {name=l140 lab=b_hi3}
C {lab_pin.sym} 2980 280 0 0 {name=l141 lab=hi3_b}
C {lab_pin.sym} 3020 310 0 0 {name=l142 lab=vrefn}
C {lab_pin.sym} 3020 280 0 0 {name=l143 lab=vss}
T {kit minimum} 3040 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -200 0 0 {name=XC_lo3[3:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -230 0 0 {name=l144 lab=top}
C {lab_pin.sym} 3500 -170 0 0 {name=l145 lab=b_lo3}
T {4 x 4 fF unit, one half of a split weight} 3520 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=Mlo3_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l147 lab=lo3}
C {lab_pin.sym} 3520 30 0 0 {name=l148 lab=lo3_b}
C {lab_pin.sym} 3520 0 0 0 {name=l149 lab=vdd}
T {driver, minimum} 3540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 80 0 0 {name=Mlo3_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 50 0 0 {name=l150 lab=lo3_b}
C {lab_pin.sym} 3480 80 0 0 {name=l151 lab=lo3}
C {lab_pin.sym} 3520 110 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 3520 80 0 0 {name=l153 lab=vss}
T {driver, kit minimum} 3540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 200 0 0 {name=Mlo3_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 170 0 0 {name=l154 lab=vrefp}
C {lab_pin.sym} 3480 200 0 0 {name=l155 lab=lo3_b}
C {lab_pin.sym} 3520 230 0 0 {name=l156 lab=b_lo3}
C {lab_pin.sym} 3520 200 0 0 {name=l157 lab=vdd}
T {reference inverter, kit minimum} 3540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 280 0 0 {name=Mlo3_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 250 0 0 {name=l158 lab=b_lo3}
C {lab_pin.sym} 3480 280 0 0 {name=l159 lab=lo3_b}
C {lab_pin.sym} 3520 310 0 0 {name=l160 lab=vrefn}
C {lab_pin.sym} 3520 280 0 0 {name=l161 lab=vss}
T {kit minimum} 3540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -200 0 0 {name=XC_hi2[1:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -230 0 0 {name=l162 lab=top}
C {lab_pin.sym} 4000 -170 0 0 {name=l163 lab=b_hi2}
T {2 x 4 fF unit, one half of a split weight} 4020 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=Mhi2_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=l165 lab=hi2}
C {lab_pin.sym} 4020 30 0 0 {name=l166 lab=hi2_b}
C {lab_pin.sym} 4020 0 0 0 {name=l167 lab=vdd}
T {driver, minimum} 4040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 80 0 0 {name=Mhi2_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 50 0 0 {name=l168 lab=hi2_b}
C {lab_pin.sym} 3980 80 0 0 {name=l169 lab=hi2}
C {lab_pin.sym} 4020 110 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 4020 80 0 0 {name=l171 lab=vss}
T {driver, kit minimum} 4040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 200 0 0 {name=Mhi2_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 0 {name=l172 lab=vrefp}
C {lab_pin.sym} 3980 200 0 0 {name=l173 lab=hi2_b}
C {lab_pin.sym} 4020 230 0 0 {name=l174 lab=b_hi2}
C {lab_pin.sym} 4020 200 0 0 {name=l175 lab=vdd}
T {reference inverter, kit minimum} 4040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 280 0 0 {name=Mhi2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 250 0 0 {name=l176 lab=b_hi2}
C {lab_pin.sym} 3980 280 0 0 {name=l177 lab=hi2_b}
C {lab_pin.sym} 4020 310 0 0 {name=l178 lab=vrefn}
C {lab_pin.sym} 4020 280 0 0 {name=l179 lab=vss}
T {kit minimum} 4040 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -200 0 0 {name=XC_lo2[1:0] model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -230 0 0 {name=l180 lab=top}
C {lab_pin.sym} 4500 -170 0 0 {name=l181 lab=b_lo2}
T {2 x 4 fF unit, one half of a split weight} 4520 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=Mlo2_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l183 lab=lo2}
C {lab_pin.sym} 4520 30 0 0 {name=l184 lab=lo2_b}
C {lab_pin.sym} 4520 0 0 0 {name=l185 lab=vdd}
T {driver, minimum} 4540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 80 0 0 {name=Mlo2_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 50 0 0 {name=l186 lab=lo2_b}
C {lab_pin.sym} 4480 80 0 0 {name=l187 lab=lo2}
C {lab_pin.sym} 4520 110 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 4520 80 0 0 {name=l189 lab=vss}
T {driver, kit minimum} 4540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 200 0 0 {name=Mlo2_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 170 0 0 {name=l190 lab=vrefp}
C {lab_pin.sym} 4480 200 0 0 {name=l191 lab=lo2_b}
C {lab_pin.sym} 4520 230 0 0 {name=l192 lab=b_lo2}
C {lab_pin.sym} 4520 200 0 0 {name=l193 lab=vdd}
T {reference inverter, kit minimum} 4540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 280 0 0 {name=Mlo2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 250 0 0 {name=l194 lab=b_lo2}
C {lab_pin.sym} 4480 280 0 0 {name=l195 lab=lo2_b}
C {lab_pin.sym} 4520 310 0 0 {name=l196 lab=vrefn}
C {lab_pin.sym} 4520 280 0 0 {name=l197 lab=vss}
T {kit minimum} 4540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 -200 0 0 {name=XC_hi1 model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 -230 0 0 {name=l198 lab=top}
C {lab_pin.sym} 5000 -170 0 0 {name=l199 lab=b_hi1}
T {one 4 fF unit, one half of a split weight} 5020 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 0 0 0 {name=Mhi1_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 4980 0 0 0 {name=l201 lab=hi1}
C {lab_pin.sym} 5020 30 0 0 {name=l202 lab=hi1_b}
C {lab_pin.sym} 5020 0 0 0 {name=l203 lab=vdd}
T {driver, minimum} 5040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 80 0 0 {name=Mhi1_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 50 0 0 {name=l204 lab=hi1_b}
C {lab_pin.sym} 4980 80 0 0 {name=l205 lab=hi1}
C {lab_pin.sym} 5020 110 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 5020 80 0 0 {name=l207 lab=vss}
T {driver, kit minimum} 5040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 200 0 0 {name=Mhi1_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 170 0 0 {name=l208 lab=vrefp}
C {lab_pin.sym} 4980 200 0 0 {name=l209 lab=hi1_b}
C {lab_pin.sym} 5020 230 0 0 {name=l210 lab=b_hi1}
C {lab_pin.sym} 5020 200 0 0 {name=l211 lab=vdd}
T {reference inverter, kit minimum} 5040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 280 0 0 {name=Mhi1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 250 0 0 {name=l212 lab=b_hi1}
C {lab_pin.sym} 4980 280 0 0 {name=l213 lab=hi1_b}
C {lab_pin.sym} 5020 310 0 0 {name=l214 lab=vrefn}
C {lab_pin.sym} 5020 280 0 0 {name=l215 lab=vss}
T {kit minimum} 5040 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 -200 0 0 {name=XC_lo1 model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 5500 -230 0 0 {name=l216 lab=top}
C {lab_pin.sym} 5500 -170 0 0 {name=l217 lab=b_lo1}
T {one 4 fF unit, one half of a split weight} 5520 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 0 0 0 {name=Mlo1_ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -30 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 5480 0 0 0 {name=l219 lab=lo1}
C {lab_pin.sym} 5520 30 0 0 {name=l220 lab=lo1_b}
C {lab_pin.sym} 5520 0 0 0 {name=l221 lab=vdd}
T {driver, minimum} 5540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 80 0 0 {name=Mlo1_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 50 0 0 {name=l222 lab=lo1_b}
C {lab_pin.sym} 5480 80 0 0 {name=l223 lab=lo1}
C {lab_pin.sym} 5520 110 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 5520 80 0 0 {name=l225 lab=vss}
T {driver, kit minimum} 5540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 200 0 0 {name=Mlo1_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 170 0 0 {name=l226 lab=vrefp}
C {lab_pin.sym} 5480 200 0 0 {name=l227 lab=lo1_b}
C {lab_pin.sym} 5520 230 0 0 {name=l228 lab=b_lo1}
C {lab_pin.sym} 5520 200 0 0 {name=l229 lab=vdd}
T {reference inverter, kit minimum} 5540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 280 0 0 {name=Mlo1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 250 0 0 {name=l230 lab=b_lo1}
C {lab_pin.sym} 5480 280 0 0 {name=l231 lab=lo1_b}
C {lab_pin.sym} 5520 310 0 0 {name=l232 lab=vrefn}
C {lab_pin.sym} 5520 280 0 0 {name=l233 lab=vss}
T {kit minimum} 5540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 -200 0 0 {name=XC_span[3:0] model=cap_mim_m3_1 W=8.45 L=8.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 -230 0 0 {name=l234 lab=top}
C {lab_pin.sym} 6000 -170 0 0 {name=l235 lab=vss}
T {4 x 148 fF: span 1 Vpp with 126 switched units} 6020 -210 0 0 0.2 0.2 {}
