* schedinterp converter core: analog blocks, clock buffers and estimated wire loads

* Clock buffers of the core. Gates use the kit's 1.8 V devices.
.subckt core_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends core_inv

.subckt core_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xna y a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xnb mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends core_nand2

.subckt adc_core inp inn vcm vrefp vrefn vrefa clk_bit clk_smp
+ c_hi_p5 c_hi_p4 c_hi_p3 c_hi_p2 c_hi_p1 c_lo_p5 c_lo_p4 c_lo_p3 c_lo_p2 c_lo_p1 c_lsb_p c_sft_p
+ c_hi_n5 c_hi_n4 c_hi_n3 c_hi_n2 c_hi_n1 c_lo_n5 c_lo_n4 c_lo_n3 c_lo_n2 c_lo_n1 c_lsb_n c_sft_n
+ a_hi_p6 a_hi_p5 a_hi_p4 a_hi_p3 a_hi_p2 a_hi_p1 a_lo_p6 a_lo_p5 a_lo_p4 a_lo_p3 a_lo_p2 a_lo_p1
+ a_hi_n6 a_hi_n5 a_hi_n4 a_hi_n3 a_hi_n2 a_hi_n1 a_lo_n6 a_lo_n5 a_lo_n4 a_lo_n3 a_lo_n2 a_lo_n1
+ b_hi_p6 b_hi_p5 b_hi_p4 b_hi_p3 b_hi_p2 b_hi_p1 b_lo_p6 b_lo_p5 b_lo_p4 b_lo_p3 b_lo_p2 b_lo_p1
+ b_hi_n6 b_hi_n5 b_hi_n4 b_hi_n3 b_hi_n2 b_hi_n1 b_lo_n6 b_lo_n5 b_lo_n4 b_lo_n3 b_lo_n2 b_lo_n1
+ amp_rst amp_en sel_a sel_b stb_c stb_a stb_b smp_cal
+ cmp_c_p cmp_c_n cmp_a_p cmp_a_n cmp_b_p cmp_b_n
+ vdd vss

* sampling clock buffer: four switch gates and the wire across the arrays
xsmp1 clk_smp smp_b vdd vss core_inv wn=0.84 wp=1.68
xsmp2 smp_b smp vdd vss core_inv wn=2 wp=4

* bit clock buffer and comparator strobes; a strobe is clk_bit while its enable is high
xclk1 clk_bit clk_bit_b vdd vss core_inv wn=0.84 wp=1.68
xclk2 clk_bit_b clk_buf vdd vss core_inv wn=2 wp=4
xgc clk_buf stb_c strobe_c_b vdd vss core_nand2 wn=1.68 wp=1.68
xsc strobe_c_b strobe_c vdd vss core_inv wn=2 wp=4
xga clk_buf stb_a strobe_a_b vdd vss core_nand2 wn=1.68 wp=1.68
xsa strobe_a_b strobe_a vdd vss core_inv wn=2 wp=4
xgb clk_buf stb_b strobe_b_b vdd vss core_nand2 wn=1.68 wp=1.68
xsb strobe_b_b strobe_b vdd vss core_inv wn=2 wp=4

* sampling switches
* The calibration copy of each switch takes vcm through 50 ohm, the source
* impedance of the input it stands in for. The switch kicks its source when it
* opens, and the held pedestal follows that impedance (doc/notes/bootsw-turnoff-kick.md).
xbs_p inp top_p vcm_p smp smp_cal vdd vss bootsw
xbs_n inn top_n vcm_n smp smp_cal vdd vss bootsw
xrcm_p vcm vcm_p sky130_fd_pr__res_generic_po w=1 l=1.05
xrcm_n vcm vcm_n sky130_fd_pr__res_generic_po w=1 l=1.05

* coarse arrays, one a side
xarr_p top_p c_hi_p5 c_hi_p4 c_hi_p3 c_hi_p2 c_hi_p1 c_lo_p5 c_lo_p4 c_lo_p3 c_lo_p2 c_lo_p1
+ c_lsb_p c_sft_p vrefp vrefn vdd vss cdac6
xarr_n top_n c_hi_n5 c_hi_n4 c_hi_n3 c_hi_n2 c_hi_n1 c_lo_n5 c_lo_n4 c_lo_n3 c_lo_n2 c_lo_n1
+ c_lsb_n c_sft_n vrefp vrefn vdd vss cdac6

* comparators: NMOS input on the coarse plates, PMOS input on the fine plates
xcmp_c top_p top_n strobe_c cmp_c_p cmp_c_n vdd vss sacmp
xcmp_a fa_p fa_n strobe_a cmp_a_p cmp_a_n vdd vss sacmp_p
xcmp_b fb_p fb_n strobe_b cmp_b_p cmp_b_n vdd vss sacmp_p

* residue amplifier into fine arrays a and b
xamp top_p top_n fa_p fa_n fb_p fb_n amp_en amp_rst sel_a sel_b vrefa vdd vss dynamp

* fine arrays a and b
xfa_p fa_p a_hi_p6 a_hi_p5 a_hi_p4 a_hi_p3 a_hi_p2 a_hi_p1 a_lo_p6 a_lo_p5 a_lo_p4 a_lo_p3 a_lo_p2 a_lo_p1
+ vrefp vrefn vdd vss cdac7
xfa_n fa_n a_hi_n6 a_hi_n5 a_hi_n4 a_hi_n3 a_hi_n2 a_hi_n1 a_lo_n6 a_lo_n5 a_lo_n4 a_lo_n3 a_lo_n2 a_lo_n1
+ vrefp vrefn vdd vss cdac7
xfb_p fb_p b_hi_p6 b_hi_p5 b_hi_p4 b_hi_p3 b_hi_p2 b_hi_p1 b_lo_p6 b_lo_p5 b_lo_p4 b_lo_p3 b_lo_p2 b_lo_p1
+ vrefp vrefn vdd vss cdac7
xfb_n fb_n b_hi_n6 b_hi_n5 b_hi_n4 b_hi_n3 b_hi_n2 b_hi_n1 b_lo_n6 b_lo_n5 b_lo_n4 b_lo_n3 b_lo_n2 b_lo_n1
+ vrefp vrefn vdd vss cdac7

* estimated wire loads, to be replaced by extraction
* The amplifier's output wiring is in its extracted netlist now (29 to 32 fF
* on each of fa_p, fa_n, fb_p, fb_n), more than the 20 fF estimated for it.
cw_top_p top_p vss 40f
cw_top_n top_n vss 40f
cw_smp smp vss 30f
cw_clk clk_buf vss 30f
cw_stc strobe_c vss 15f
cw_sta strobe_a vss 15f
cw_stb strobe_b vss 15f
cw_cc_p cmp_c_p vss 5f
cw_cc_n cmp_c_n vss 5f
cw_ca_p cmp_a_p vss 5f
cw_ca_n cmp_a_n vss 5f
cw_cb_p cmp_b_p vss 5f
cw_cb_n cmp_b_n vss 5f
.ends adc_core
