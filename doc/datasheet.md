# schedinterp datasheet

schedinterp is a 9-bit, 10 MS/s pipelined-SAR analog-to-digital converter for SKY130, made as a
hard macro for the receive path of a wireline PHY. It converts a 2 Vpp differential input about a
0.9 V common mode, runs from 1.62 to 1.98 V over -40 to 85 °C, and needs no trimming: a start-up
calibration of about 1.1 µs measures the only gain that matters.

A 6-bit coarse SAR resolves the sample on its own capacitor array. The residue left there is
shifted by +½ and then by -½ coarse LSB, and one open-loop dynamic amplifier amplifies each copy
into its own 7-bit fine SAR. Both fine codes carry the same amplifier gain, so their mean over
their difference is the residue as a fraction of a coarse LSB and the gain cancels (digital
interpolation, as in *A 0.5-to-1 V 9-bit 15-to-90 MS/s Digitally Interpolated Pipelined-SAR ADC
Using Dynamic Amplifier*, Lin, Xu, Miyahara and Matsuzawa, Section II.A).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog and logic supply |
| vrefp, vrefn | reference | 1.45 V, 0.35 V | array references, 1.1 V apart for a 2 Vpp full scale |
| vrefa | reference | 1.45 V | amplifier reset and common-mode detector, a pin of its own |
| vcm | reference | 0.9 V | input common mode, used only while calibrating |
| inp, inn | analog input | 0.9 V ± 0.5 V each | differential input, 2 Vpp full scale |
| clk_bit | input | logic | 160 MHz bit clock |
| clk_smp | input | logic | 10 MHz sampling clock |
| rst_n | input | logic | asynchronous reset, low active; calibration starts on release |
| dout[8:0] | output | logic | output code, offset binary |
| dvalid | output | logic | high for three bit cycles while dout holds a new code |
| cal_busy | output | logic | high while calibrating |
| cal_error | output | logic | calibration failed three times; a default gain is used |

The input should come from a source of about 100 Ω differential, as in every testbench here.
Each reference pin needs its own decoupling; the testbenches use 1 nF behind 10 Ω (50 Ω for vcm).

## Timing

A sample takes 16 cycles of clk_bit (6.25 ns). clk_smp must be high from the rising edge of
clk_bit that starts cycle 0 to the falling edge of cycle 2 (15.6 ns), and its falling edge is the
sampling instant. clk_smp goes to the sampling switches through the core's own buffers, so that
edge never passes through the logic.

| Cycles | Coarse stage | Amplifier and shift | Fine SARs |
|---|---|---|---|
| 0 to 2 | track | reset | previous sample finishing |
| 3 to 8 | six decisions | reset | previous sample finishing |
| 9 | hold | shift to +½ | ping array reset |
| 10, 11 | hold | amplify into the ping array | |
| 12 | hold | reset, shift to -½ | ping SAR, 7 decisions |
| 13, 14 | hold | amplify into the pong array | |
| 15 | spare | reset | pong SAR, 7 decisions |

The code of a sample appears on dout 212.6 ns after its sampling edge (two sample periods and
12.6 ns, in the controller's own time, to which its output delay adds), when dvalid rises. dvalid stays high for three cycles and dout holds until the next
code. The controller reads the comparators on the falling edge of clk_bit and moves every switch
from there, so the outputs of the logic must reach the arrays within 2 ns of that edge at the slow
corner. The routed controller does not meet that yet (see Open rows).

| Parameter | Value |
|---|---|
| sample rate | 10 MS/s |
| clk_bit | 160 MHz, 100 ps edges in the testbenches |
| clk_smp high time | 15.6 ns, rising with clk_bit |
| tracking time | 15.6 ns |
| latency, sampling edge to dvalid | 212.6 ns |
| calibration, reset release to cal_busy low | about 1.1 µs (eleven samples) |

## Operation

With D1 the coarse code, Dp and Dm the fine codes of the +½ and -½ evaluations, and 64 the fine
midscale, the residue in coarse LSB and the output code are

    f = ((Dp + Dm)/2 - 64) / (Dp - Dm)
    X = 8 (D1 + ½ + f) - offset,   dout = clamp(round(X), 0, 511)

Dp - Dm is four times the amplifier gain A, which lies between 4.5 and 7.3. The controller
multiplies by R = 2^12/(Dp - Dm), found once at start-up, so each sample costs one shift-and-add
multiply over the idle cycles. Because the fine SARs see the residue amplified, their
comparators' offset and noise count A times less. The amplifier's own offset shifts Dp and Dm
alike and drops out of f.

Fine SARs a and b swap the ping and pong roles every sample. The difference of their comparators'
offsets then enters the calibrated denominator with alternating sign and cancels over the four
calibration conversions.

## Calibration

After rst_n rises, cal_busy is high. The sampling switches stay open and both top plates track vcm,
so any signal may be present at inp and inn. The controller discards two conversions, averages
four, and forms R = round(2^12/mean(Dp - Dm)) by an iterative divider, together with the mean code
of those conversions, which later samples subtract as the offset from midscale. If mean(Dp - Dm)
lies outside 8 to 48, the calibration is repeated. After three failures cal_error is raised and a
default R for A = 5.7 is used. cal_busy falls between two samples, and the next sample is the
first output.

For example, at tt the amplifier gain is 5.39, so Dp - Dm is about 22 and R is 182 (2^12/22.5).

## Results

Every figure comes from the CI run (`.ci/run`, whose `signoff run signoff/schedinterp.toml` and
`signoff/dynamp.toml` make them) of commit 161c537, unless a row names another run. The commits
after it changed only documents, plots and the project's own rows of `signoff/pending`. "Extracted" means the drawn amplifier's extracted netlist
(capacitance only) with every other block from its schematic, "schematic" means xschem netlists
with junction areas and estimated wire loads, and "model" means the real-number model with its
parameters from block simulations at the same corner and mismatch seed. The limits are the
specification's; the rows below the line are the project's own.

### On transistors

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| line_typ, line_corners: 12 stepped inputs, worst distance from the best-fit line (LSB) | 1.5 at tt, 3 | 0.59 | 0.48 | 0.86 | extracted |
| line_mismatch: the same at tt, three mismatch seeds (LSB) | 3 | 0.84, 0.59, 0.59 | | | extracted |
| full_scale (Vpp) | 1.9 to 2.1 | 2.019 | 2.049 | 1.987 | extracted |
| power from vdd and every reference (mW) | 0.6 at tt | 0.298 | 0.265 | 0.357 | extracted |
| amp_gain, loaded by a cdac7 pair | 4 to 8 | 5.39 | 6.99 | 4.56 | extracted |
| noise, input-referred at 85 °C, estimate (µV rms) | 450 | 236 | 216 | 258 | extracted |
| boot_startup: first track phase's gate drive over the steady one | at least 0.95 | 1.000 | 1.000 | 1.000 | schematic |
| amp_gain_max; at ss, -40 °C, 1.98 V | 7.3 | 5.39 | 6.99; 7.27 | 4.56 | extracted |
| amp_compression: gain at ±45 mV over gain at ±5 mV | 0.97 to 1.03 | 1.012 | 0.993 | 1.009 | extracted |
| dp_minus_dm: mean Dp - Dm of the stepped conversions | 16 to 32 | 22.6 | 27.8 | 20.5 | extracted |
| strobe_after_sample: switch opening to first coarse strobe (ns) | at least 1 | 3.24 | 3.32 | 3.22 | extracted |
| plate_cm_shift: coarse plates' common mode, conversions less calibration (mV) | ±10 | -1.3 | -0.8 | -2.1 | extracted |
| sampler_error: 4.9 MHz sine, rms after a sine fit (µV) | 300 | 28 | 144 | 64 | schematic |
| cmp_decision_coarse, _fine: 0.5 mV input (ns) | 1.5 | 0.46, 0.58 | 0.67, 0.93 | 0.35, 0.46 | schematic |
| cmp_wrong_decisions at 0.5 mV | 0 | 0 | 0 | 0 | schematic |
| boot_device_voltage: largest device voltage in bootsw (V) | 1.98 | 1.933 | 1.929; 2.139 at 1.98 V, missed | 2.139, missed | schematic |

The drawn amplifier passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in
`signoff/dynamp.toml`. At tt the 12 stepped inputs from -0.92 to 0.94 V give the codes 23, 71,
124, 177, 220, 256, 300, 340, 383, 411, 454 and 494. Each step is applied from reset, so the
calibration runs with -0.92 V at the pins.

### Model

CI runs the model bench at each corner with three mismatch seeds. SNDR uses a coherent
4.9 MHz sine at -0.5 dBFS, 4096 samples after calibration. DNL and INL come from the 511 code
transition levels found by bisection with the noise draws frozen. The noise draws are the block
decks' `.noise` estimates, doubled for what `.noise` cannot see, so the SNDR is an estimate too.

| Row | Limit | tt, seeds 1 / 2 / 3 | ss_cold | ff_hot |
|---|---|---|---|---|
| sndr: 4.9 MHz, -0.5 dBFS (dB) | at least 50 | 54.50 / 54.58 / 54.43 | 54.58 / 54.61 / 54.57 | 54.31 / 54.28 / 52.64 |
| dnl: largest magnitude (LSB) | 0.8 | 0.23 / 0.20 / 0.28 | 0.13 / 0.20 / 0.13 | 0.25 / 0.26 / 0.62 |
| sndr_stretch (dB) | at least 53, stretch | 54.50 / 54.58 / 54.43 | 54.58 / 54.61 / 54.57 | 54.31 / 54.28 / 52.64, missed |
| gain_spread: SNDR change at 0.7 and 1.3 times the gain (dB) | 0.7, stretch | 0.49 / 0.14 / 0.27 | 0.03 / 0.38 / 0.25 | 0.26 / 0.43 / 0.69 |
| model_agreement: codes of the 12 stepped inputs against the transistors (LSB) | 1 at tt | 1 | | |

At tt the model's codes of the stepped inputs are 23, 71, 125, 177, 221, 256, 299, 339, 382,
410, 453 and 494, against the transistors' codes above. The largest INL is 0.39 LSB at tt
(seed 1) and 0.97 LSB at ff_hot (seed 3).

`make model-sweep` runs the same bench over 30 mismatch seeds at each corner and over input
frequency (run once, 3,336 s of wall time with five runs side by side; 136 to 192 s of CPU
time a sample). Its results, misses included:

| Figure over 30 seeds | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| SNDR at 4.9 MHz (dB), lowest / median | 53.62 / 54.37 | 53.80 / 54.40 | 52.36 / 54.08 | 50 (53 stretch) |
| seeds below 53 dB | 0 | 0 | 2 | stretch |
| DNL (LSB), median / largest | 0.28 / 0.53 | 0.21 / 0.45 | 0.25 / 0.65 | 0.8 |
| SNDR change at 0.7 and 1.3 times the gain (dB), median / largest | 0.32 / 1.33 | 0.21 / 0.81 | 0.39 / 0.99 | 0.7 (stretch) |
| seeds above 0.7 dB | 7 | 2 | 2 | stretch |

| Input frequency (MHz) | 0.25 | 1.0 | 2.0 | 3.0 | 4.0 | 4.9 | 5.0 |
|---|---|---|---|---|---|---|---|
| SNDR at tt (dB) | 54.47 | 54.52 | 54.47 | 54.47 | 54.47 | 54.50 | 54.47 |
| SNDR at ss_cold (dB) | 54.24 | 54.22 | 54.25 | 54.23 | 54.26 | 54.25 | 54.23 |
| SNDR at ff_hot (dB) | 54.30 | 54.37 | 54.37 | 54.28 | 54.37 | 54.35 | 54.34 |

The frequency sweep is flat by construction, because the sampler's error is measured on the
4.9 MHz sine and applied at every frequency, which overstates it at low frequencies.

The gain spread is the one figure that misses, on 11 of the 90 seeds. It comes from the
calibration. Dp - Dm carries the rounding of both fine codes, up to one code, and four
calibration conversions of a nearly noiseless sample round alike, so their mean does not average
it away. At 0.7 times the gain (Dp - Dm near 15 at tt) that is up to about 3 % of R. The error
puts a step of up to a quarter of an LSB at every coarse boundary, and whether 0.7 times the gain lands on a good or a bad rounding is luck of the seed:
the worst seed (tt, seed 9) loses 1.33 dB at 0.7 times the gain, while another (tt, seed 11)
gains 1.2 dB there. Moving the residue between the four calibration conversions would make the
rounding average out. The calibration was not changed, because the row is a stretch row and
the SNDR and DNL rows hold on every seed.

### Controller

| Row | Limit | Figure | Bench |
|---|---|---|---|
| ctrl_bench: failures of the self-checking bench | 0 | 0 | ctrl_tb (Icarus, around the model) |
| ctrl_bench_checks: distinct checks made | at least 16 | 24 | ctrl_tb |
| ctrl_reset: unknown outputs after reset | 0 | 0 | ctrl_reset (Icarus) |
| ctrl_reset_checked: output bits watched | at least 10 | 112 | ctrl_reset |
| ctrl_route: routing violations | 0 | 0 | ctrl_flow (stock flow, sky130hd) |
| ctrl_slack_slow: worst slack at ss_100C_1v60, 5 % derate (ns) | at least 0 | -0.415, missed | ctrl_flow |
| ctrl_slack_fast: worst slack at ff_n40C_1v95, 5 % derate (ns) | at least 0 | 0.227 | ctrl_flow |

The routed controller has 2,618 cells (25,840 µm² of cells on a 62,076 µm² die). Its switch
outputs arrive 2.41 ns after clk_bit falls at ss_100C_1v60, 2.66 ns at ss_n40C_1v60 (the
converter's ss_cold corner, printed by ctrl_flow and judged by nothing), 1.31 ns at tt and
0.91 ns at ff_100C_1v95 (the last two timed once on the same routed netlist, outside CI).

## Area

The amplifier is drawn. Every other block is estimated from its schematic: each MIM capacitor
with 0.6 µm of spacing around it, each transistor at three times its gate area with 0.3 µm
added to its width and 0.5 µm to its length on either side, and 30 % more for wiring inside the
cell. The controller's area is the die of its routed flow.

| Block | Count | Area each (µm²) | Area (µm²) | Source |
|---|---|---|---|---|
| dynamp | 1 | 3,020 | 3,020 | drawn (`dynamp.area_um2`, 42.8 by 70.6 µm) |
| cdac7 | 4 | 1,744 | 6,976 | estimate |
| bootsw | 2 | 2,068 | 4,136 | estimate |
| cdac6 | 2 | 1,904 | 3,808 | estimate |
| sacmp_p | 2 | 702 | 1,404 | estimate |
| sacmp | 1 | 452 | 452 | estimate |
| analog blocks | | | 19,796 | |
| sar_ctrl | 1 | 62,076 | 62,076 | die of the routed controller (ctrl_flow) |
| total, before top-level wiring | | | 81,872 | about 0.08 mm² |

The controller is three quarters of the area. Its cells take 42 % of its die, so a tighter
floorplan would shrink it.

## Plots

The plots are made by `python/plot_datasheet.py` from CI's `spec/values.csv` and the model's
records of the tt run without mismatch (`make datasheet-plots`).

![Output spectrum of the model at tt](spectrum.png)

![DNL and INL of the model at tt](linearity.png)

![Amplifier gain over the corners](amp_gain.png)

![Layout of the dynamic amplifier](dynamp_layout.png)

## Open rows

These are listed in `signoff/pending` and stay open:

- The routed controller moves its switch outputs 2.41 ns after clk_bit falls at the cells' slow
  corner, against 2 ns (ctrl_slack_slow, -0.415 ns). At the converter's ss_cold corner it takes
  2.66 ns, and one adc_steps run at ss_cold with 2.7 ns in its bridges gave a line error of
  3.74 LSB against the 3 LSB of line_corners. CI's adc_steps carries 2 ns, so its ss_cold
  figure is optimistic. A strobe delay in the core was tried, reviewed and taken back
  (doc/notes/controller-delay-ss-cold.md).
- bootsw's devices see up to 2.139 V at ff_hot and at ss, -40 °C, 1.98 V, above the 1.98 V
  of the project's boot_device_voltage rows, because its logic nodes ring past the rails.
- bootsw still kicks its input by 10 to 30 mV when it opens; the plate common mode moves by
  only -0.8 to -2.1 mV between calibration and conversion (plate_cm_shift).
- cdac7 is not drawn, so the amplifier's amp_gain row in its own configuration is judged on a
  partly schematic netlist.
- One adc_steps run takes about 9 minutes of CPU time against an aim of 6, and one sample of
  the model bench took 169 to 191 s in CI against an aim of 3 minutes.
- The stretch rows: sndr_stretch misses at ff_hot with seed 3 (52.64 dB), and gain_spread
  misses on 11 of the 90 seeds of the sweep, as explained above.
