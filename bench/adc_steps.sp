* adc_steps: whole converter on transistors, controller under d_cosim, 12 DC steps after calibration

.include $ROOT/design/adc_core.spice

* input steps (V differential); the first is at the pins from power-up, so
* calibration runs with a signal present. Step k is sampled by sample 11 + k.
.param v0=-0.92 v1=-0.73 v2=-0.52 v3=-0.3125 v4=-0.14 v5=0.0
.param v6=0.171875 v7=0.33 v8=0.5 v9=0.61 v10=0.78 v11=0.94

* supplies and references, each through its own source impedance
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 2n
vvrefp vrefp_src 0 1.45
rvrefp vrefp_src vrefp 10
cvrefp vrefp 0 1n
vvrefn vrefn_src 0 0.35
rvrefn vrefn_src vrefn 10
cvrefn vrefn 0 1n
vvrefa vrefa_src 0 1.45
rvrefa vrefa_src vrefa 10
cvrefa vrefa 0 1n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
cvcm vcm 0 1n

* input: 100 ohm differential source with 100 ps edges
vsrcp srcp 0 pwl(0 {0.9+v0/2} 1169.9n {0.9+v0/2} 1170n {0.9+v1/2} 1269.9n {0.9+v1/2} 1270n {0.9+v2/2}
+ 1369.9n {0.9+v2/2} 1370n {0.9+v3/2} 1469.9n {0.9+v3/2} 1470n {0.9+v4/2} 1569.9n {0.9+v4/2} 1570n {0.9+v5/2}
+ 1669.9n {0.9+v5/2} 1670n {0.9+v6/2} 1769.9n {0.9+v6/2} 1770n {0.9+v7/2} 1869.9n {0.9+v7/2} 1870n {0.9+v8/2}
+ 1969.9n {0.9+v8/2} 1970n {0.9+v9/2} 2069.9n {0.9+v9/2} 2070n {0.9+v10/2} 2169.9n {0.9+v10/2} 2170n {0.9+v11/2})
vsrcn srcn 0 pwl(0 {0.9-v0/2} 1169.9n {0.9-v0/2} 1170n {0.9-v1/2} 1269.9n {0.9-v1/2} 1270n {0.9-v2/2}
+ 1369.9n {0.9-v2/2} 1370n {0.9-v3/2} 1469.9n {0.9-v3/2} 1470n {0.9-v4/2} 1569.9n {0.9-v4/2} 1570n {0.9-v5/2}
+ 1669.9n {0.9-v5/2} 1670n {0.9-v6/2} 1769.9n {0.9-v6/2} 1770n {0.9-v7/2} 1869.9n {0.9-v7/2} 1870n {0.9-v8/2}
+ 1969.9n {0.9-v8/2} 1970n {0.9-v9/2} 2069.9n {0.9-v9/2} 2070n {0.9-v10/2} 2169.9n {0.9-v10/2} 2170n {0.9-v11/2})
rsrcp srcp inp 50
rsrcn srcn inn 50

* clocks: 160 MHz bit clock, 10 MHz sampling clock high for cycles 0 to 2
vclkbit clk_bit 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
vclksmp clk_smp 0 pulse(0 {vdd} 0 100p 100p 15.525n 100n)
* reset released in the middle of a sample
vrstn rst_n 0 pwl(0 0 37n 0 37.1n {vdd})

xcore inp inn vcm vrefp vrefn vrefa clk_bit clk_smp
+ c_hi_p5 c_hi_p4 c_hi_p3 c_hi_p2 c_hi_p1 c_lo_p5 c_lo_p4 c_lo_p3 c_lo_p2 c_lo_p1 c_lsb_p c_sft_p
+ c_hi_n5 c_hi_n4 c_hi_n3 c_hi_n2 c_hi_n1 c_lo_n5 c_lo_n4 c_lo_n3 c_lo_n2 c_lo_n1 c_lsb_n c_sft_n
+ a_hi_p6 a_hi_p5 a_hi_p4 a_hi_p3 a_hi_p2 a_hi_p1 a_lo_p6 a_lo_p5 a_lo_p4 a_lo_p3 a_lo_p2 a_lo_p1
+ a_hi_n6 a_hi_n5 a_hi_n4 a_hi_n3 a_hi_n2 a_hi_n1 a_lo_n6 a_lo_n5 a_lo_n4 a_lo_n3 a_lo_n2 a_lo_n1
+ b_hi_p6 b_hi_p5 b_hi_p4 b_hi_p3 b_hi_p2 b_hi_p1 b_lo_p6 b_lo_p5 b_lo_p4 b_lo_p3 b_lo_p2 b_lo_p1
+ b_hi_n6 b_hi_n5 b_hi_n4 b_hi_n3 b_hi_n2 b_hi_n1 b_lo_n6 b_lo_n5 b_lo_n4 b_lo_n3 b_lo_n2 b_lo_n1
+ amp_rst amp_en sel_a sel_b stb_c stb_a stb_b smp_cal
+ cmp_c_p cmp_c_n cmp_a_p cmp_a_n cmp_b_p cmp_b_n
+ vdd 0 adc_core

* controller under d_cosim: its 2 ns output delay from the falling edge of
* clk_bit stands for flop, decode and wiring at the slow corner
.model ctrl d_cosim(simulation="ivlng" delay=2n sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"])
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

ain [clk_bit clk_smp rst_n cmp_c_p cmp_c_n cmp_a_p cmp_a_n cmp_b_p cmp_b_n]
+ [d_clk_bit d_clk_smp d_rst_n d_cmp_c_p d_cmp_c_n d_cmp_a_p d_cmp_a_n d_cmp_b_p d_cmp_b_n] to_logic

actrl [d_clk_bit d_clk_smp d_rst_n d_cmp_c_p d_cmp_c_n d_cmp_a_p d_cmp_a_n d_cmp_b_p d_cmp_b_n]
+ [d_c_hi_p5 d_c_hi_p4 d_c_hi_p3 d_c_hi_p2 d_c_hi_p1 d_c_lo_p5 d_c_lo_p4 d_c_lo_p3 d_c_lo_p2 d_c_lo_p1 d_c_lsb_p d_c_sft_p
+  d_c_hi_n5 d_c_hi_n4 d_c_hi_n3 d_c_hi_n2 d_c_hi_n1 d_c_lo_n5 d_c_lo_n4 d_c_lo_n3 d_c_lo_n2 d_c_lo_n1 d_c_lsb_n d_c_sft_n
+  d_a_hi_p6 d_a_hi_p5 d_a_hi_p4 d_a_hi_p3 d_a_hi_p2 d_a_hi_p1 d_a_lo_p6 d_a_lo_p5 d_a_lo_p4 d_a_lo_p3 d_a_lo_p2 d_a_lo_p1
+  d_a_hi_n6 d_a_hi_n5 d_a_hi_n4 d_a_hi_n3 d_a_hi_n2 d_a_hi_n1 d_a_lo_n6 d_a_lo_n5 d_a_lo_n4 d_a_lo_n3 d_a_lo_n2 d_a_lo_n1
+  d_b_hi_p6 d_b_hi_p5 d_b_hi_p4 d_b_hi_p3 d_b_hi_p2 d_b_hi_p1 d_b_lo_p6 d_b_lo_p5 d_b_lo_p4 d_b_lo_p3 d_b_lo_p2 d_b_lo_p1
+  d_b_hi_n6 d_b_hi_n5 d_b_hi_n4 d_b_hi_n3 d_b_hi_n2 d_b_hi_n1 d_b_lo_n6 d_b_lo_n5 d_b_lo_n4 d_b_lo_n3 d_b_lo_n2 d_b_lo_n1
+  d_amp_rst d_amp_en d_sel_a d_sel_b d_stb_c d_stb_a d_stb_b d_smp_cal
+  d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_cal_busy d_cal_error] ctrl

aout [d_c_hi_p5 d_c_hi_p4 d_c_hi_p3 d_c_hi_p2 d_c_hi_p1 d_c_lo_p5 d_c_lo_p4 d_c_lo_p3 d_c_lo_p2 d_c_lo_p1 d_c_lsb_p d_c_sft_p
+  d_c_hi_n5 d_c_hi_n4 d_c_hi_n3 d_c_hi_n2 d_c_hi_n1 d_c_lo_n5 d_c_lo_n4 d_c_lo_n3 d_c_lo_n2 d_c_lo_n1 d_c_lsb_n d_c_sft_n
+  d_a_hi_p6 d_a_hi_p5 d_a_hi_p4 d_a_hi_p3 d_a_hi_p2 d_a_hi_p1 d_a_lo_p6 d_a_lo_p5 d_a_lo_p4 d_a_lo_p3 d_a_lo_p2 d_a_lo_p1
+  d_a_hi_n6 d_a_hi_n5 d_a_hi_n4 d_a_hi_n3 d_a_hi_n2 d_a_hi_n1 d_a_lo_n6 d_a_lo_n5 d_a_lo_n4 d_a_lo_n3 d_a_lo_n2 d_a_lo_n1
+  d_b_hi_p6 d_b_hi_p5 d_b_hi_p4 d_b_hi_p3 d_b_hi_p2 d_b_hi_p1 d_b_lo_p6 d_b_lo_p5 d_b_lo_p4 d_b_lo_p3 d_b_lo_p2 d_b_lo_p1
+  d_b_hi_n6 d_b_hi_n5 d_b_hi_n4 d_b_hi_n3 d_b_hi_n2 d_b_hi_n1 d_b_lo_n6 d_b_lo_n5 d_b_lo_n4 d_b_lo_n3 d_b_lo_n2 d_b_lo_n1
+  d_amp_rst d_amp_en d_sel_a d_sel_b d_stb_c d_stb_a d_stb_b d_smp_cal]
+ [c_hi_p5 c_hi_p4 c_hi_p3 c_hi_p2 c_hi_p1 c_lo_p5 c_lo_p4 c_lo_p3 c_lo_p2 c_lo_p1 c_lsb_p c_sft_p
+  c_hi_n5 c_hi_n4 c_hi_n3 c_hi_n2 c_hi_n1 c_lo_n5 c_lo_n4 c_lo_n3 c_lo_n2 c_lo_n1 c_lsb_n c_sft_n
+  a_hi_p6 a_hi_p5 a_hi_p4 a_hi_p3 a_hi_p2 a_hi_p1 a_lo_p6 a_lo_p5 a_lo_p4 a_lo_p3 a_lo_p2 a_lo_p1
+  a_hi_n6 a_hi_n5 a_hi_n4 a_hi_n3 a_hi_n2 a_hi_n1 a_lo_n6 a_lo_n5 a_lo_n4 a_lo_n3 a_lo_n2 a_lo_n1
+  b_hi_p6 b_hi_p5 b_hi_p4 b_hi_p3 b_hi_p2 b_hi_p1 b_lo_p6 b_lo_p5 b_lo_p4 b_lo_p3 b_lo_p2 b_lo_p1
+  b_hi_n6 b_hi_n5 b_hi_n4 b_hi_n3 b_hi_n2 b_hi_n1 b_lo_n6 b_lo_n5 b_lo_n4 b_lo_n3 b_lo_n2 b_lo_n1
+  amp_rst amp_en sel_a sel_b stb_c stb_a stb_b smp_cal] to_analog

* XSPICE lowers the truncation tolerance to 1 by default, which triples the run time.
* Trapezoidal steps with device bypass take a half to two thirds of the CPU time of
* gear, and the codes stay within the simulation's own spread (doc/notes/adc-steps-run-time.md).
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=trap klu xtrtol=7 bypass=1

.control
set num_threads=1
save srcp srcn vdd_src vrefp_src vrefn_src vrefa_src vcm_src
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvrefa) i(vvcm) xcore.smp xcore.strobe_c xcore.top_p xcore.top_n
* A step ceiling above 200 ps lets the amplifier's integration lose about 2 % of its gain.
tran 20p 2430n 0 200p

* input at each sampling instant (falling edge of clk_smp)
let vdiff = v(srcp) - v(srcn)
echo "# sample vin_v" > adc_steps.meas
let k = 0
while k < 12
  let sample = 11 + k
  let tsample = (100 * sample + 15.675) * 1e-9
  let vin = -999
  meas tran vin find vdiff at=$&tsample
  echo "sample $&sample $&vin" >> adc_steps.meas
  let k = k + 1
end

* common mode of the held coarse plates just before the first evaluation,
* for the calibration samples (4 to 7) and the stepped ones (11 to 22)
let cm = (v(xcore.top_p) + v(xcore.top_n)) / 2
let sample = 4
while sample < 23
  if sample < 8 | sample > 10
    let tcm = (100 * sample + 60) * 1e-9
    let vcm_plate = -999
    meas tran vcm_plate find cm at=$&tcm
    echo "plate_cm $&sample $&vcm_plate" >> adc_steps.meas
  end
  let sample = sample + 1
end

* supply and reference power over the stepped conversions
let vdd_level = v(vdd_src)[0]
let half = vdd_level / 2
let iavg = 999
meas tran iavg avg i(vvdd) from=1100n to=2300n
echo "supply vdd $&vdd_level $&iavg" >> adc_steps.meas
let level = v(vrefp_src)[0]
let iavg = 999
meas tran iavg avg i(vvrefp) from=1100n to=2300n
echo "supply vrefp $&level $&iavg" >> adc_steps.meas
let level = v(vrefn_src)[0]
let iavg = 999
meas tran iavg avg i(vvrefn) from=1100n to=2300n
echo "supply vrefn $&level $&iavg" >> adc_steps.meas
let level = v(vrefa_src)[0]
let iavg = 999
meas tran iavg avg i(vvrefa) from=1100n to=2300n
echo "supply vrefa $&level $&iavg" >> adc_steps.meas
let level = v(vcm_src)[0]
let iavg = 999
meas tran iavg avg i(vvcm) from=1100n to=2300n
echo "supply vcm $&level $&iavg" >> adc_steps.meas

* first coarse strobe after the sampling edge of the first stepped sample
let topen = -999
let tstrobe = -999
meas tran topen when v(xcore.smp)=$&half fall=1 td=1100n
meas tran tstrobe when v(xcore.strobe_c)=$&half rise=1 td=1100n
echo "switch_open $&topen" >> adc_steps.meas
echo "first_strobe $&tstrobe" >> adc_steps.meas

rusage all
.endc
.end
