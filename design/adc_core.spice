* schedinterp converter core: analog blocks, clock buffers and estimated wire loads

* Clock buffers of the core. Gates use the kit's 1.8 V devices. Drain and source
* resistances are left at zero, as in every cell of the core: they are a fraction of an
* ohm, and Magic's extraction writes none.
.subckt core_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends core_inv

.subckt core_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xna y a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xnb mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends core_nand2

* Strobe enable held while the bit clock is high. It is launched on a rising edge and
* passes only after the strobe has ended (clk_late falls two inverters after clk), so
* a strobe is whole or absent and the enable has the rest of the cycle to arrive.
* It also closes two inverters after the rising edge, which no enable can reach: the
* earliest comes at least 0.7 ns after that edge.
.subckt core_clock_gate en clk clk_late clk_late_b strobe vdd vss
* transparent while clk_late is low
xin_n held clk_late_b en vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xin_p held clk_late en vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xhold1 held held_b vdd vss core_inv
xhold2 held_b back vdd vss core_inv
xfb_n held clk_late back vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xfb_p held clk_late_b back vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* strobe = clk and held enable
xand clk held strobe_b vdd vss core_nand2 wn=1.68 wp=1.68
xout strobe_b strobe vdd vss core_inv wn=2 wp=4
.ends core_clock_gate

.subckt adc_core inp inn vcm vrefp vrefn vrefa clk_bit clk_smp
+ c_ptr5 c_ptr4 c_ptr3 c_ptr2 c_ptr1 c_ptr0 c_clr c_tie2 c_tie1 c_tie0 c_sft_p c_sft_n
+ a_ptr6 a_ptr5 a_ptr4 a_ptr3 a_ptr2 a_ptr1 a_clr a_tie2 a_tie1 a_tie0
+ b_ptr6 b_ptr5 b_ptr4 b_ptr3 b_ptr2 b_ptr1 b_clr b_tie2 b_tie1 b_tie0
+ amp_rst amp_en sel_a sel_b stb_c stb_a stb_b smp_cal
+ cmp_a_p cmp_a_n cmp_b_p cmp_b_n
+ c_rd5 c_rd4 c_rd3 c_rd2 c_rd1 c_rd0 a_rd6 a_rd5 a_rd4 a_rd3 a_rd2 a_rd1
+ b_rd6 b_rd5 b_rd4 b_rd3 b_rd2 b_rd1
+ vdd vss

* sampling clock buffer: four switch gates and the wire across the arrays
xsmp1 clk_smp smp_b vdd vss core_inv wn=0.84 wp=1.68
xsmp2 smp_b smp vdd vss core_inv wn=2 wp=4

* bit clock buffer
xclk1 clk_bit clk_bit_b vdd vss core_inv wn=0.84 wp=1.68
xclk2 clk_bit_b clk_buf vdd vss core_inv wn=2 wp=4

* late copies of the bit clock for the strobe enable latches
xlate1 clk_buf clk_buf_b vdd vss core_inv
xlate2 clk_buf_b clk_late vdd vss core_inv
xlate3 clk_late clk_late_b vdd vss core_inv

* comparator strobes
xgc stb_c clk_buf clk_late clk_late_b strobe_c vdd vss core_clock_gate
xga stb_a clk_buf clk_late clk_late_b strobe_a vdd vss core_clock_gate
xgb stb_b clk_buf clk_late clk_late_b strobe_b vdd vss core_clock_gate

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
xcmp_c top_p top_n strobe_c dp_c dn_c vdd vss sacmp
xcmp_a fa_p fa_n strobe_a cmp_a_p cmp_a_n dp_a dn_a vdd vss sacmp_p
xcmp_b fb_p fb_n strobe_b cmp_b_p cmp_b_n dp_b dn_b vdd vss sacmp_p

* bit latches: per decision an up latch (set by dp) and a down latch (set by dn or
* the tie force of its bit index mod 3); each is held off by its partner's qb. The
* controller reads the up latches' rd; the down latches' rd stay here.
xcu5 c_ptr5 dp_c dn_c vss c_hi_n5 c_clr c_lo_n5 c_hi_p5 c_rd5 vdd vss bitlatch
xcd5 c_ptr5 dn_c dp_c c_tie2 c_hi_p5 c_clr c_lo_p5 c_hi_n5 c_rd_down5 vdd vss bitlatch
xcu4 c_ptr4 dp_c dn_c vss c_hi_n4 c_clr c_lo_n4 c_hi_p4 c_rd4 vdd vss bitlatch
xcd4 c_ptr4 dn_c dp_c c_tie1 c_hi_p4 c_clr c_lo_p4 c_hi_n4 c_rd_down4 vdd vss bitlatch
xcu3 c_ptr3 dp_c dn_c vss c_hi_n3 c_clr c_lo_n3 c_hi_p3 c_rd3 vdd vss bitlatch
xcd3 c_ptr3 dn_c dp_c c_tie0 c_hi_p3 c_clr c_lo_p3 c_hi_n3 c_rd_down3 vdd vss bitlatch
xcu2 c_ptr2 dp_c dn_c vss c_hi_n2 c_clr c_lo_n2 c_hi_p2 c_rd2 vdd vss bitlatch
xcd2 c_ptr2 dn_c dp_c c_tie2 c_hi_p2 c_clr c_lo_p2 c_hi_n2 c_rd_down2 vdd vss bitlatch
xcu1 c_ptr1 dp_c dn_c vss c_hi_n1 c_clr c_lo_n1 c_hi_p1 c_rd1 vdd vss bitlatch
xcd1 c_ptr1 dn_c dp_c c_tie1 c_hi_p1 c_clr c_lo_p1 c_hi_n1 c_rd_down1 vdd vss bitlatch
* coarse LSB: each latch moves its own side's unit only
xcu0 c_ptr0 dp_c dn_c vss c_lsb_n c_clr c_up0 c_lsb_p c_rd0 vdd vss bitlatch
xcd0 c_ptr0 dn_c dp_c c_tie0 c_lsb_p c_clr c_down0 c_lsb_n c_rd_down0 vdd vss bitlatch
* fine SAR a: six decisions move the array, the seventh only reads
xau6 a_ptr6 dp_a dn_a vss a_hi_n6 a_clr a_lo_n6 a_hi_p6 a_rd6 vdd vss bitlatch
xad6 a_ptr6 dn_a dp_a a_tie0 a_hi_p6 a_clr a_lo_p6 a_hi_n6 a_rd_down6 vdd vss bitlatch
xau5 a_ptr5 dp_a dn_a vss a_hi_n5 a_clr a_lo_n5 a_hi_p5 a_rd5 vdd vss bitlatch
xad5 a_ptr5 dn_a dp_a a_tie2 a_hi_p5 a_clr a_lo_p5 a_hi_n5 a_rd_down5 vdd vss bitlatch
xau4 a_ptr4 dp_a dn_a vss a_hi_n4 a_clr a_lo_n4 a_hi_p4 a_rd4 vdd vss bitlatch
xad4 a_ptr4 dn_a dp_a a_tie1 a_hi_p4 a_clr a_lo_p4 a_hi_n4 a_rd_down4 vdd vss bitlatch
xau3 a_ptr3 dp_a dn_a vss a_hi_n3 a_clr a_lo_n3 a_hi_p3 a_rd3 vdd vss bitlatch
xad3 a_ptr3 dn_a dp_a a_tie0 a_hi_p3 a_clr a_lo_p3 a_hi_n3 a_rd_down3 vdd vss bitlatch
xau2 a_ptr2 dp_a dn_a vss a_hi_n2 a_clr a_lo_n2 a_hi_p2 a_rd2 vdd vss bitlatch
xad2 a_ptr2 dn_a dp_a a_tie2 a_hi_p2 a_clr a_lo_p2 a_hi_n2 a_rd_down2 vdd vss bitlatch
xau1 a_ptr1 dp_a dn_a vss a_hi_n1 a_clr a_lo_n1 a_hi_p1 a_rd1 vdd vss bitlatch
xad1 a_ptr1 dn_a dp_a a_tie1 a_hi_p1 a_clr a_lo_p1 a_hi_n1 a_rd_down1 vdd vss bitlatch
* fine SAR b: six decisions move the array, the seventh only reads
xbu6 b_ptr6 dp_b dn_b vss b_hi_n6 b_clr b_lo_n6 b_hi_p6 b_rd6 vdd vss bitlatch
xbd6 b_ptr6 dn_b dp_b b_tie0 b_hi_p6 b_clr b_lo_p6 b_hi_n6 b_rd_down6 vdd vss bitlatch
xbu5 b_ptr5 dp_b dn_b vss b_hi_n5 b_clr b_lo_n5 b_hi_p5 b_rd5 vdd vss bitlatch
xbd5 b_ptr5 dn_b dp_b b_tie2 b_hi_p5 b_clr b_lo_p5 b_hi_n5 b_rd_down5 vdd vss bitlatch
xbu4 b_ptr4 dp_b dn_b vss b_hi_n4 b_clr b_lo_n4 b_hi_p4 b_rd4 vdd vss bitlatch
xbd4 b_ptr4 dn_b dp_b b_tie1 b_hi_p4 b_clr b_lo_p4 b_hi_n4 b_rd_down4 vdd vss bitlatch
xbu3 b_ptr3 dp_b dn_b vss b_hi_n3 b_clr b_lo_n3 b_hi_p3 b_rd3 vdd vss bitlatch
xbd3 b_ptr3 dn_b dp_b b_tie0 b_hi_p3 b_clr b_lo_p3 b_hi_n3 b_rd_down3 vdd vss bitlatch
xbu2 b_ptr2 dp_b dn_b vss b_hi_n2 b_clr b_lo_n2 b_hi_p2 b_rd2 vdd vss bitlatch
xbd2 b_ptr2 dn_b dp_b b_tie2 b_hi_p2 b_clr b_lo_p2 b_hi_n2 b_rd_down2 vdd vss bitlatch
xbu1 b_ptr1 dp_b dn_b vss b_hi_n1 b_clr b_lo_n1 b_hi_p1 b_rd1 vdd vss bitlatch
xbd1 b_ptr1 dn_b dp_b b_tie1 b_hi_p1 b_clr b_lo_p1 b_hi_n1 b_rd_down1 vdd vss bitlatch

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
cw_ca_p cmp_a_p vss 5f
cw_ca_n cmp_a_n vss 5f
cw_cb_p cmp_b_p vss 5f
cw_cb_n cmp_b_n vss 5f
* comparator rails: twelve bit latches along the drivers' row, about 150 um
* at 0.15 fF/um
cw_dp_c dp_c vss 25f
cw_dn_c dn_c vss 25f
cw_dp_a dp_a vss 25f
cw_dn_a dn_a vss 25f
cw_dp_b dp_b vss 25f
cw_dn_b dn_b vss 25f
* bit latch outputs: up to 60 um to the other array's drivers at 0.15 fF/um,
* the same on q and qb
cw_c_hi_p5 c_hi_p5 vss 10f
cw_c_lo_p5 c_lo_p5 vss 10f
cw_c_hi_n5 c_hi_n5 vss 10f
cw_c_lo_n5 c_lo_n5 vss 10f
cw_c_hi_p4 c_hi_p4 vss 10f
cw_c_lo_p4 c_lo_p4 vss 10f
cw_c_hi_n4 c_hi_n4 vss 10f
cw_c_lo_n4 c_lo_n4 vss 10f
cw_c_hi_p3 c_hi_p3 vss 10f
cw_c_lo_p3 c_lo_p3 vss 10f
cw_c_hi_n3 c_hi_n3 vss 10f
cw_c_lo_n3 c_lo_n3 vss 10f
cw_c_hi_p2 c_hi_p2 vss 10f
cw_c_lo_p2 c_lo_p2 vss 10f
cw_c_hi_n2 c_hi_n2 vss 10f
cw_c_lo_n2 c_lo_n2 vss 10f
cw_c_hi_p1 c_hi_p1 vss 10f
cw_c_lo_p1 c_lo_p1 vss 10f
cw_c_hi_n1 c_hi_n1 vss 10f
cw_c_lo_n1 c_lo_n1 vss 10f
cw_c_lsb_p c_lsb_p vss 10f
cw_c_lsb_n c_lsb_n vss 10f
* The coarse LSB latches' q drives no switch; a dummy load equal to qb's keeps both outputs alike.
cw_c_up0 c_up0 vss 10f
cw_c_down0 c_down0 vss 10f
cw_a_hi_p6 a_hi_p6 vss 10f
cw_a_lo_p6 a_lo_p6 vss 10f
cw_a_hi_n6 a_hi_n6 vss 10f
cw_a_lo_n6 a_lo_n6 vss 10f
cw_a_hi_p5 a_hi_p5 vss 10f
cw_a_lo_p5 a_lo_p5 vss 10f
cw_a_hi_n5 a_hi_n5 vss 10f
cw_a_lo_n5 a_lo_n5 vss 10f
cw_a_hi_p4 a_hi_p4 vss 10f
cw_a_lo_p4 a_lo_p4 vss 10f
cw_a_hi_n4 a_hi_n4 vss 10f
cw_a_lo_n4 a_lo_n4 vss 10f
cw_a_hi_p3 a_hi_p3 vss 10f
cw_a_lo_p3 a_lo_p3 vss 10f
cw_a_hi_n3 a_hi_n3 vss 10f
cw_a_lo_n3 a_lo_n3 vss 10f
cw_a_hi_p2 a_hi_p2 vss 10f
cw_a_lo_p2 a_lo_p2 vss 10f
cw_a_hi_n2 a_hi_n2 vss 10f
cw_a_lo_n2 a_lo_n2 vss 10f
cw_a_hi_p1 a_hi_p1 vss 10f
cw_a_lo_p1 a_lo_p1 vss 10f
cw_a_hi_n1 a_hi_n1 vss 10f
cw_a_lo_n1 a_lo_n1 vss 10f
cw_b_hi_p6 b_hi_p6 vss 10f
cw_b_lo_p6 b_lo_p6 vss 10f
cw_b_hi_n6 b_hi_n6 vss 10f
cw_b_lo_n6 b_lo_n6 vss 10f
cw_b_hi_p5 b_hi_p5 vss 10f
cw_b_lo_p5 b_lo_p5 vss 10f
cw_b_hi_n5 b_hi_n5 vss 10f
cw_b_lo_n5 b_lo_n5 vss 10f
cw_b_hi_p4 b_hi_p4 vss 10f
cw_b_lo_p4 b_lo_p4 vss 10f
cw_b_hi_n4 b_hi_n4 vss 10f
cw_b_lo_n4 b_lo_n4 vss 10f
cw_b_hi_p3 b_hi_p3 vss 10f
cw_b_lo_p3 b_lo_p3 vss 10f
cw_b_hi_n3 b_hi_n3 vss 10f
cw_b_lo_n3 b_lo_n3 vss 10f
cw_b_hi_p2 b_hi_p2 vss 10f
cw_b_lo_p2 b_lo_p2 vss 10f
cw_b_hi_n2 b_hi_n2 vss 10f
cw_b_lo_n2 b_lo_n2 vss 10f
cw_b_hi_p1 b_hi_p1 vss 10f
cw_b_lo_p1 b_lo_p1 vss 10f
cw_b_hi_n1 b_hi_n1 vss 10f
cw_b_lo_n1 b_lo_n1 vss 10f
* up latches' rd to the controller, as the flow's input wire
cw_c_rd5 c_rd5 vss 30f
cw_c_rd4 c_rd4 vss 30f
cw_c_rd3 c_rd3 vss 30f
cw_c_rd2 c_rd2 vss 30f
cw_c_rd1 c_rd1 vss 30f
cw_c_rd0 c_rd0 vss 30f
cw_a_rd6 a_rd6 vss 30f
cw_a_rd5 a_rd5 vss 30f
cw_a_rd4 a_rd4 vss 30f
cw_a_rd3 a_rd3 vss 30f
cw_a_rd2 a_rd2 vss 30f
cw_a_rd1 a_rd1 vss 30f
cw_b_rd6 b_rd6 vss 30f
cw_b_rd5 b_rd5 vss 30f
cw_b_rd4 b_rd4 vss 30f
cw_b_rd3 b_rd3 vss 30f
cw_b_rd2 b_rd2 vss 30f
cw_b_rd1 b_rd1 vss 30f
* pointers, clears and tie forces: a few hundred um from the controller, as the
* flow's output load
cw_c_ptr5 c_ptr5 vss 30f
cw_c_ptr4 c_ptr4 vss 30f
cw_c_ptr3 c_ptr3 vss 30f
cw_c_ptr2 c_ptr2 vss 30f
cw_c_ptr1 c_ptr1 vss 30f
cw_c_ptr0 c_ptr0 vss 30f
cw_c_clr c_clr vss 30f
cw_c_tie2 c_tie2 vss 30f
cw_c_tie1 c_tie1 vss 30f
cw_c_tie0 c_tie0 vss 30f
cw_a_ptr6 a_ptr6 vss 30f
cw_a_ptr5 a_ptr5 vss 30f
cw_a_ptr4 a_ptr4 vss 30f
cw_a_ptr3 a_ptr3 vss 30f
cw_a_ptr2 a_ptr2 vss 30f
cw_a_ptr1 a_ptr1 vss 30f
cw_a_clr a_clr vss 30f
cw_a_tie2 a_tie2 vss 30f
cw_a_tie1 a_tie1 vss 30f
cw_a_tie0 a_tie0 vss 30f
cw_b_ptr6 b_ptr6 vss 30f
cw_b_ptr5 b_ptr5 vss 30f
cw_b_ptr4 b_ptr4 vss 30f
cw_b_ptr3 b_ptr3 vss 30f
cw_b_ptr2 b_ptr2 vss 30f
cw_b_ptr1 b_ptr1 vss 30f
cw_b_clr b_clr vss 30f
cw_b_tie2 b_tie2 vss 30f
cw_b_tie1 b_tie1 vss 30f
cw_b_tie0 b_tie0 vss 30f
.ends adc_core
