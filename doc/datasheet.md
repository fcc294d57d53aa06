# schedinterp datasheet

schedinterp is a 9-bit, 10 MS/s pipelined-SAR analog-to-digital converter for SKY130, made as a
hard macro for the receive path of a wireline PHY. It converts a 2 Vpp differential input about a
0.9 V common mode, runs from 1.62 to 1.98 V over -40 to 85 °C, and needs no trimming: a start-up
calibration of about 1.1 µs measures the only gain that matters at the temperature and supply
where it runs, and is repeated by a pulse on rst_n after either has moved.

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
| rst_n | input | logic | asynchronous reset, low active; calibration starts on release; pulsed to calibrate again after the temperature or supply moves |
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
12.6 ns, in the controller's own time, to which its output delay adds), when dvalid rises.
dvalid stays high for three cycles and dout holds until the next code.

Each comparator is strobed on a rising edge of clk_bit, and its decision sets one of two bit
latches beside the array's switch drivers, so the array settles from the decision until the next
strobe with no logic in the way. The controller arms the latch pair of a bit with its pointer from
the falling edge before the strobe to one cycle after the falling edge that follows it. At that
falling edge it forces the bit's 0 side, whatever the comparator did: a latch already set blocks
its partner, so the force sets the 0 side only where no rail has risen, and every bit ends with
exactly one latch set. A cycle later the controller reads the bit from its up latch, through a
buffered tap in the latch cell, so the code always matches the array. Only the seventh decision
of a fine SAR, which moves no array, is read from its comparator's output stage on the same edge
as the SAR's last array bit; equal outputs count as a 0. Each SAR has three tie lines, for the
bits whose index modulo 3 is 0, 1 and 2, so that a force never reaches the bit before or after.
The latches are cleared when an array returns to its reset state. The strobe enables leave the
controller on rising edges and are held by a latch in the core that is transparent only while
the bit clock is low, so a strobe is never cut short.

Every output of the controller must arrive between 0.7 ns and its corner's budget after clk_bit
falls: the budget puts pointers, clears and forces in place 0.3 ns before the next strobe at
ss_cold, and the lower bound keeps the next bit's pointer below the latch's 0.4 V until every
comparator rail is below 0.3 V, with 0.15 ns to spare at ff_hot. A latch tap is read at least
a cycle after it settles, and the seventh decisions are timed against the strobe's rising edge.

| Controller output | Launched on | Budget after clk_bit falls (tt / ss_cold / ff_hot) | Routed, latest (ctrl_flow) |
|---|---|---|---|
| c_ptr[5:0], a_ptr[6:1], b_ptr[6:1] | falling edge | 1.45 / 2.8 / 1.0 ns | 1.34 / 2.70 / 0.93 ns |
| c_clr, a_clr, b_clr, c_tie[2:0], a_tie[2:0], b_tie[2:0] | falling edge | the same | the same |
| c_sft_p, c_sft_n, amp_rst, amp_en, sel_a, sel_b, smp_cal | falling edge | the same | the same |
| stb_c, stb_a, stb_b | rising edge | before the next rising edge less 0.3 ns | 2.97 ns at ss_cold |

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
multiplies by R = 2^12/(Dp - Dm), found by the calibration after reset, so each sample costs one
shift-and-add multiply over the idle cycles. Because the fine SARs see the residue amplified,
their comparators' offset and noise count A times less. The amplifier's own offset shifts Dp and Dm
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

R is valid at the temperature and supply at which it was found, because the amplifier gain
follows both (amp_gain under Results). A gain that has moved since calibration scales f with it,
so the code steps at every coarse boundary: back where the gain has risen, with missing codes
where it has fallen. A calibration held while the die moves across the temperature range fails
the SNDR and DNL limits, so rst_n must be pulsed to calibrate again after the temperature or
supply has moved. The controller does not track the gain between calibrations.

## Results

Every figure comes from the CI run (`.ci/run` on a fresh clone, whose `signoff run
signoff/schedinterp.toml` and `signoff/dynamp.toml` make them) of commit 90cf54e, unless a row
names another run. "Extracted" means the drawn amplifier's extracted netlist
(capacitance only) with every other block from its schematic, "schematic" means xschem netlists
with junction areas and estimated wire loads, and "model" means the real-number model with its
parameters from block simulations at the same corner and mismatch seed. The limits are the
specification's; the rows below the line are the project's own.

### On transistors

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| line_typ, line_corners: 12 stepped inputs, worst distance from the best-fit line (LSB) | 1.5 at tt, 3 | 0.74 | 0.40 | 0.86 | extracted |
| line_mismatch: the same at tt, three mismatch seeds (LSB) | 3 | 0.74, 0.65, 0.98 | | | extracted |
| full_scale (Vpp) | 1.9 to 2.1 | 2.018 | 2.046 | 1.987 | extracted |
| power from vdd and every reference (mW) | 0.6 at tt | 0.418 | 0.355 | 0.513 | extracted |
| amp_gain, loaded by a cdac7 pair | 4 to 8 | 5.39 | 6.99 | 4.56 | extracted |
| noise, input-referred at 85 °C, estimate (µV rms) | 450 | 237 | 217 | 259 | extracted |
| boot_startup: first track phase's gate drive over the steady one | at least 0.95 | 1.000 | 1.000 | 1.000 | schematic |
| amp_gain_max; at ss, -40 °C, 1.98 V | 7.3 | 5.39 | 6.99; 7.27 | 4.56 | extracted |
| amp_compression: gain at ±45 mV over gain at ±5 mV | 0.97 to 1.03 | 1.012 | 0.993 | 1.009 | extracted |
| dp_minus_dm: mean Dp - Dm of the stepped conversions | 16 to 32 | 22.9 | 28.3 | 20.1 | extracted |
| strobe_after_sample: switch opening to first coarse strobe (ns) | at least 1 | 3.23 | 3.31 | 3.21 | extracted |
| plate_cm_shift: coarse plates' common mode, conversions less calibration (mV) | ±10 | -1.3 | -0.8 | -2.3 | extracted |
| sampler_error: 4.9 MHz sine, rms after a sine fit (µV) | 300 | 31 | 47 | 25 | schematic |
| cmp_decision_coarse, _fine: 0.5 mV input, to the rising rail and to the output stage (ns) | 1.5 | 0.30, 0.54 | 0.40, 0.89 | 0.24, 0.43 | schematic |
| bitlatch_delay: comparator rail to switch driver input (ns) | 0.4 | 0.22 | 0.32 | 0.17 | schematic |
| bitlatch_false_sets (with the rail race), _missed_sets, _clear_failures | 0 | 0 | 0 | 0 | schematic |
| strobes_missing, strobes_extra, of 461 enabled strobes | 0 | 0, 0 | 0, 0 | 0, 0 | extracted |
| ctrl_bench_delay: controller delay that adc_steps carries (ns) | at least the budget (1.45, 2.8, 1.0) | 1.84 | 2.90 | 1.45 | kit's standard cells |
| rail_reset_ff_hot: latest comparator rail below 0.3 V after clk_bit falls (ns) | 0.52 | | | 0.48 | extracted |
| rail_off_ff_hot: the same for the bit latch bench's own sacmp_p (ns) | 0.52 | | | 0.36 | schematic |
| cmp_wrong_decisions at 0.5 mV | 0 | 0 | 0 | 0 | schematic |
| boot_device_voltage: largest device voltage in bootsw (V) | 1.98 | 1.935 | 1.948; 2.142 at 1.98 V, missed | 2.134, missed | schematic |

The drawn amplifier passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in
`signoff/dynamp.toml`. At tt the 12 stepped inputs from -0.92 to 0.94 V give the codes 23, 71,
124, 176, 220, 256, 300, 340, 383, 411, 454 and 494. Each step is applied from reset, so the
calibration runs with -0.92 V at the pins.

### Model

CI runs the model bench at each corner with three mismatch seeds. SNDR uses a coherent
4.9 MHz sine at -0.5 dBFS, 4096 samples after calibration. DNL and INL come from the 511 code
transition levels found by bisection with the noise draws frozen. The noise draws are the block
decks' `.noise` estimates, doubled for what `.noise` cannot see, so the SNDR is an estimate too.

| Row | Limit | tt, seeds 1 / 2 / 3 | ss_cold | ff_hot |
|---|---|---|---|---|
| sndr: 4.9 MHz, -0.5 dBFS (dB) | at least 50 | 53.75 / 54.41 / 54.42 | 54.51 / 54.33 / 54.45 | 54.41 / 53.84 / 53.66 |
| dnl: largest magnitude (LSB) | 0.8 | 0.53 / 0.23 / 0.25 | 0.26 / 0.26 / 0.13 | 0.20 / 0.41 / 0.58 |
| sndr_stretch (dB) | at least 53, stretch | 53.75 / 54.41 / 54.42 | 54.51 / 54.33 / 54.45 | 54.41 / 53.84 / 53.66 |
| gain_spread: SNDR change at 0.7 and 1.3 times the gain (dB) | 0.7, stretch | 0.90, missed / 0.29 / 0.25 | 0.43 / 0.37 / 0.14 | 0.22 / 0.33 / 0.80, missed |
| model_agreement: codes of the 12 stepped inputs against the transistors of the same adc_steps run (LSB) | 1 at tt | 1 | | |
| dnl_nominal: DNL at tt without mismatch (LSB) | 0.8 | 0.29 | | |

The model now sets each bit latch after the comparator's measured decision delay and carries the
settling error that each array's measured step response leaves at the next strobe (bench/model
decks decision.sp and settling.sp); at tt that error is below 10^-7 of an array LSB. Each seed
draws its own noise, where the earlier model drew seed 1's noise for every seed, so the seeds'
figures moved. At tt the model's codes of the stepped inputs are 23, 71, 125, 177, 221, 256, 299,
339, 382, 410, 453 and 494 (adc_steps at tt in CI, with the model's parameters from the same
corner and the controller delay that the transistor run measured), against the transistors' codes
above. The largest INL is 0.60 LSB at tt (seed 1) and 0.94 LSB at
ff_hot (seed 3).

`make model-sweep` runs the same bench over 30 mismatch seeds at each corner and over input
frequency. It was run once with the model as it was before the bit latches and the per-seed noise
draws, and has not been run again since (3,336 s of wall time with five runs side by side; 136 to 192 s of CPU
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
| ctrl_bench_checks: distinct checks made | at least 16 | 31 | ctrl_tb |
| ctrl_reset: unknown outputs after reset | 0 | 0 | ctrl_reset (Icarus) |
| ctrl_reset_checked: output bits watched | at least 10 | 72 | ctrl_reset |
| ctrl_route: routing violations | 0 | 0 | ctrl_flow (stock flow, sky130hd) |
| ctrl_slack_slow: worse of ss_n40C_1v60 and ss_100C_1v60, 5 % derate (ns) | at least 0 | 0.065 | ctrl_flow |
| ctrl_slack_fast: worse of ff_n40C_1v95 and ff_100C_1v95, 5 % derate (ns) | at least 0 | 0.025 | ctrl_flow |
| ctrl_routed_tt, _ss_cold, _ff_hot: latest output at the corner's Liberty (ns) | 1.45, 2.8, 1.0 | 1.38, 2.73, 0.97 | ctrl_flow |
| ctrl_routed_early_ff_hot: earliest output at ff_100C_1v95 (ns) | at least 0.7 | 0.75 | ctrl_flow |

The routed controller has 2,398 cells (25,267 µm² of cells on a 66,224 µm² die). Its clock tree
takes 0.54 to 0.68 ns at tt_025C_1v80, 1.04 to 1.31 ns at ss_n40C_1v60 and 0.38 to 0.49 ns at
ff_100C_1v95. The slow slack is set by the calibration datapath at ss_n40C_1v60, the fast one by
the 0.7 ns lower bound at ff_n40C_1v95, which the placement meets by 25 ps with no hold repair
(doc/notes/ctrl-fall-hold.md). A latch tap must be at the controller's pin 0.98 ns before the
falling edge that reads it at ss_n40C_1v60, and a seventh decision 0.19 ns before it.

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
| bitlatch | 36 | 112 | 4,032 | estimate |
| sacmp_p | 2 | 782 | 1,564 | estimate |
| sacmp | 1 | 399 | 399 | estimate |
| analog blocks | | | 23,935 | |
| sar_ctrl | 1 | 66,224 | 66,224 | die of the routed controller (ctrl_flow) |
| total, before top-level wiring | | | 90,159 | about 0.09 mm² |

The controller is nearly three quarters of the area. Its cells take 38 % of its die, so a tighter
floorplan would shrink it.

## Plots

The plots are made by `python/plot_datasheet.py` (`make datasheet-plots`) from `spec/values.csv`
and the model's records at tt with mismatch seed 1 of the CI run of commit 90cf54e.

![Output spectrum of the model at tt](spectrum.png)

![DNL and INL of the model at tt](linearity.png)

![Amplifier gain over the corners](amp_gain.png)

![Layout of the dynamic amplifier](dynamp_layout.png)

## Open rows

These are listed in `signoff/pending` and stay open:

- bootsw's devices see up to 2.134 V at ff_hot and 2.142 V at ss, -40 °C, 1.98 V, above the
  1.98 V of the project's boot_device_voltage rows, because its logic nodes ring past the rails.
- bootsw still kicks its input by 10 to 30 mV when it opens; the plate common mode moves by
  only -0.8 to -2.3 mV between calibration and conversion (plate_cm_shift).
- cdac7 is not drawn, so the amplifier's amp_gain row in its own configuration is judged on a
  partly schematic netlist.
- The whole CI run took 33 minutes on 8 cores (commit c6e13d8), more than the 30 minutes it
  aims at, in 7,493 s of CPU time.
- `signoff sim` judges rows outside their corners (a `tool:` row), so `make converter-tt`
  stands on its own post script.
- The stretch row gain_spread, where a seed misses it (see Model).
