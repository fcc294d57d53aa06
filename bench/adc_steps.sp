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
+ c_ptr5 c_ptr4 c_ptr3 c_ptr2 c_ptr1 c_ptr0 c_clr c_tie2 c_tie1 c_tie0 c_sft_p c_sft_n
+ a_ptr6 a_ptr5 a_ptr4 a_ptr3 a_ptr2 a_ptr1 a_clr a_tie2 a_tie1 a_tie0
+ b_ptr6 b_ptr5 b_ptr4 b_ptr3 b_ptr2 b_ptr1 b_clr b_tie2 b_tie1 b_tie0
+ amp_rst amp_en sel_a sel_b stb_c stb_a stb_b smp_cal
+ cmp_a_p cmp_a_n cmp_b_p cmp_b_n
+ c_rd5 c_rd4 c_rd3 c_rd2 c_rd1 c_rd0 a_rd6 a_rd5 a_rd4 a_rd3 a_rd2 a_rd1
+ b_rd6 b_rd5 b_rd4 b_rd3 b_rd2 b_rd1
+ vdd 0 adc_core

* controller clock: the pin's clk_bit through the kit's cells, so that the controller's
* output delay follows process, supply and temperature (1.5 ns at tt and 2.6 ns at ss_cold
* after the falling edge). One delay buffer and two inverters slowed by their loads make six
* stages; twelve fast stages had cost a quarter of the run's iterations
* (doc/notes/adc-steps-run-time.md). The chain has a supply of its own, as the logic does,
* so the analog power leaves it out.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vvdd_logic vdd_logic 0 {vdd}
xdly clk_bit 0 0 vdd_logic vdd_logic dly sky130_fd_sc_hd__clkdlybuf4s50_1
xinv1 dly 0 0 vdd_logic vdd_logic clk_ctrl_b sky130_fd_sc_hd__inv_1
xinv2 clk_ctrl_b 0 0 vdd_logic vdd_logic clk_ctrl sky130_fd_sc_hd__inv_1
cw_dly dly 0 60f
cw_ctrl_b clk_ctrl_b 0 60f
cw_ctrl clk_ctrl 0 10f

* controller under d_cosim
* Its own delay stays above the 200 ps step ceiling. With less, an output that
* falls inside a step makes d_cosim cut the step short, and a retry of that step
* leaves Icarus ahead of ngspice ("time reversal").
.model ctrl d_cosim(simulation="ivlng" delay=215p sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"])
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* one input vector, most significant bit first: clocks, reset, the fine comparators'
* outputs, then the up latches' rd taps
ain [clk_ctrl clk_smp rst_n cmp_a_p cmp_a_n cmp_b_p cmp_b_n
+ c_rd5 c_rd4 c_rd3 c_rd2 c_rd1 c_rd0 a_rd6 a_rd5 a_rd4 a_rd3 a_rd2 a_rd1
+ b_rd6 b_rd5 b_rd4 b_rd3 b_rd2 b_rd1]
+ [d_clk_bit d_clk_smp d_rst_n d_cmp_a_p d_cmp_a_n d_cmp_b_p d_cmp_b_n
+ d_c_rd5 d_c_rd4 d_c_rd3 d_c_rd2 d_c_rd1 d_c_rd0 d_a_rd6 d_a_rd5 d_a_rd4 d_a_rd3 d_a_rd2 d_a_rd1
+ d_b_rd6 d_b_rd5 d_b_rd4 d_b_rd3 d_b_rd2 d_b_rd1] to_logic

* The wrapper's three output vectors fill one node list, most significant bit first.
actrl [d_clk_bit d_clk_smp d_rst_n d_cmp_a_p d_cmp_a_n d_cmp_b_p d_cmp_b_n
+ d_c_rd5 d_c_rd4 d_c_rd3 d_c_rd2 d_c_rd1 d_c_rd0 d_a_rd6 d_a_rd5 d_a_rd4 d_a_rd3 d_a_rd2 d_a_rd1
+ d_b_rd6 d_b_rd5 d_b_rd4 d_b_rd3 d_b_rd2 d_b_rd1]
+ [d_c_ptr5 d_c_ptr4 d_c_ptr3 d_c_ptr2 d_c_ptr1 d_c_ptr0 d_c_clr d_c_tie2 d_c_tie1 d_c_tie0 d_c_sft_p d_c_sft_n
+  d_a_ptr6 d_a_ptr5 d_a_ptr4 d_a_ptr3 d_a_ptr2 d_a_ptr1 d_a_clr d_a_tie2 d_a_tie1 d_a_tie0
+  d_b_ptr6 d_b_ptr5 d_b_ptr4 d_b_ptr3 d_b_ptr2 d_b_ptr1 d_b_clr d_b_tie2 d_b_tie1 d_b_tie0
+  d_amp_rst d_amp_en d_sel_a d_sel_b d_stb_c d_stb_a d_stb_b d_smp_cal
+  d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_cal_busy d_cal_error] ctrl

aout [d_c_ptr5 d_c_ptr4 d_c_ptr3 d_c_ptr2 d_c_ptr1 d_c_ptr0 d_c_clr d_c_tie2 d_c_tie1 d_c_tie0 d_c_sft_p d_c_sft_n
+  d_a_ptr6 d_a_ptr5 d_a_ptr4 d_a_ptr3 d_a_ptr2 d_a_ptr1 d_a_clr d_a_tie2 d_a_tie1 d_a_tie0
+  d_b_ptr6 d_b_ptr5 d_b_ptr4 d_b_ptr3 d_b_ptr2 d_b_ptr1 d_b_clr d_b_tie2 d_b_tie1 d_b_tie0
+  d_amp_rst d_amp_en d_sel_a d_sel_b d_stb_c d_stb_a d_stb_b d_smp_cal]
+ [c_ptr5 c_ptr4 c_ptr3 c_ptr2 c_ptr1 c_ptr0 c_clr c_tie2 c_tie1 c_tie0 c_sft_p c_sft_n
+  a_ptr6 a_ptr5 a_ptr4 a_ptr3 a_ptr2 a_ptr1 a_clr a_tie2 a_tie1 a_tie0
+  b_ptr6 b_ptr5 b_ptr4 b_ptr3 b_ptr2 b_ptr1 b_clr b_tie2 b_tie1 b_tie0
+  amp_rst amp_en sel_a sel_b stb_c stb_a stb_b smp_cal] to_analog

* XSPICE lowers the truncation tolerance to 1 by default, which triples the run time.
* Trapezoidal steps with device bypass take a half to two thirds of the CPU time of
* gear, and the codes stay within the simulation's own spread (doc/notes/adc-steps-run-time.md).
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=trap klu xtrtol=7 bypass=1

.control
set num_threads=1
save srcp srcn vdd_src vrefp_src vrefn_src vrefa_src vcm_src
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvrefa) i(vvcm) xcore.smp xcore.top_p xcore.top_n clk_bit
+ c_ptr5 c_clr c_sft_n a_ptr6 b_ptr6 a_clr b_clr amp_rst sel_a stb_c stb_a stb_b
+ xcore.strobe_c xcore.strobe_a xcore.strobe_b
+ xcore.dp_c xcore.dn_c xcore.dp_a xcore.dn_a xcore.dp_b xcore.dn_b
* A step ceiling above 200 ps lets the amplifier's integration lose about 2 % of its gain.
* The run ends just after the last code leaves the controller (2430.8 ns at ss_cold).
tran 20p 2435n 0 200p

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

* controller outputs launched on falling edges: time at the core and delay from the
* falling edge of clk_bit at the pin that launched it (the last one at most 3.1 ns before)
foreach out c_ptr5 c_clr a_ptr6 b_ptr6 a_clr b_clr sel_a
  let tout = -999
  meas tran tout when v($out)=$&half rise=1 td=1100n
  let tlaunch = tout - 3.1e-9
  let tfall = -999
  meas tran tfall when v(clk_bit)=$&half fall=1 td=$&tlaunch
  let tout_ns = 1e9 * tout
  let delay_ns = 1e9 * (tout - tfall)
  echo "ctrl_edge $out rise $&tout_ns $&delay_ns" >> adc_steps.meas
end
foreach out c_ptr5 c_clr c_sft_n amp_rst
  let tout = -999
  meas tran tout when v($out)=$&half fall=1 td=1100n
  let tlaunch = tout - 3.1e-9
  let tfall = -999
  meas tran tfall when v(clk_bit)=$&half fall=1 td=$&tlaunch
  let tout_ns = 1e9 * tout
  let delay_ns = 1e9 * (tout - tfall)
  echo "ctrl_edge $out fall $&tout_ns $&delay_ns" >> adc_steps.meas
end

* strobe enables, strobes and comparator rails for the post script's counts
set wr_singlescale
set wr_vecnames
wrdata adc_steps_waves.txt v(clk_bit) v(stb_c) v(stb_a) v(stb_b)
+ v(xcore.strobe_c) v(xcore.strobe_a) v(xcore.strobe_b)
+ v(xcore.dp_c) v(xcore.dn_c) v(xcore.dp_a) v(xcore.dn_a) v(xcore.dp_b) v(xcore.dn_b)

rusage all
.endc
.end
