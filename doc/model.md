# Real-number model

The model is `model/adc_model.sv`, SystemVerilog run in Icarus around the real controller
(`rtl/sar_ctrl.sv` with its two `fine_sar` engines). Every analog block is replaced by the
equation it obeys, and every number in those equations is measured by a short block deck at
the same corner and mismatch seed as the run. It gives the figures that need records too
long for transistors: SNDR from a 4096-sample sine, DNL and INL from all 511 transition
levels, and the SNDR change when the amplifier gain moves by ±30 %.

## Equations

All voltages are differential unless a side is named. The controller's outputs switch the
arrays directly, and its comparator inputs are driven by the model.

| Block | Model | Parameters |
|---|---|---|
| sampler (bootsw) | at the falling edge of clk_smp, held = samp_gain·vin + samp_k3·vin³ + samp_noise·n; while smp_cal is high, held = samp_noise·n (vcm on both plates); then held + plate_k1·held + plate_k3·held³, the held input as the coarse arrays see it | samp_gain, samp_k3, samp_noise, plate_k1, plate_k3 |
| coarse arrays (cdac6) | each side: plate = ±held/2 + (vrefp − vrefn)·Σ C_k (s_k − s_k,track) / C_total, with s_k the controller's hi/lo/lsb/sft outputs and the track state hi = 1, lo = 0, lsb = 1, sft = 1 | c6p_*, c6n_* (12 controls and total) |
| amplifier (dynamp) | on every rising edge of clk_bit while amp_en is high, out = y0 + amp_gain_scale·(curve(x + amp_offset) − y0), clipped at ±amp_swing, x the coarse residue plus amp_noise·n, y0 = curve(0); the curve is the calibration one for a sample tracked while smp_cal was high, else the conversion one; out is held on the selected fine array (sel_a, sel_b) | amp_cal_in0..8, amp_cal_out0..8, amp_conv_in0..8, amp_conv_out0..8, amp_gain_scale, amp_offset, amp_noise, amp_swing |
| fine arrays (cdac7 a, b) | plate difference = held output + the same sum over hi6..hi1, lo6..lo1 about the reset state (hi = 1, lo = 0), each side with its own weights | c7ap_*, c7an_*, c7bp_*, c7bn_* |
| comparators (sacmp, sacmp_p) | on a rising edge with the strobe enabled, p = (input > trip + noise·n), n = not p, held until the next strobe | cmp_c_offset, cmp_a_offset, cmp_b_offset, cmp_c_noise, cmp_f_noise |

n is a unit normal draw from `$dist_normal` with the seed `noise_seed`. The curve is
piecewise linear between its nine points and is extended by its end segments. The fine
span clips by itself, since a fine SAR can only reach codes 0 and 127.

`amp_gain_scale` multiplies the curve about its zero-input output, so the gain moves and the
offset and the shape of the compression stay. It is 1 in every parameter file and is set
by the testbench's `+gain_scale=` for the gain-spread runs.

## Parameter file

Parameters come from a plain text file given by `+params=FILE`, one `name value` a line in
SI units, with `#` comments. An unknown name, a line that is not `name value`, or a parameter
left unset stops the model. Once the model sets `params_loaded`, a testbench may override any
parameter by hierarchical assignment, call `set_amp_linear(gain, offset)` to replace both
curves by a straight line, and call `reseed()` after changing `noise_seed`.
`model/default.params` holds nominal values from the architecture's sizing, for benches that
need no corner.

## Block decks

The model bench runs these decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so they
see the corner, the seed and the extracted amplifier of the run.

| Deck | Measures | Model parameters |
|---|---|---|
| `bench/model/weights.sp` | each control's capacitance by charge, each plate's total by a 10 mV step, both cdac6 sides and the four cdac7 instances, with bootsw, the comparators, dynamp and 40 fF wiring on the plates | c6*, c7* |
| `bench/model/coarse_stage.sp` | four DC inputs (±0.46, ±0.92 V) sampled by bootsw onto the coarse plates, a fixed code applied at once, and the residue read 20 ns later | plate_k1, plate_k3 |
| `bench/model/amp_curve.sp` | the amp_gain sequence at 0, ±16.25, ±32.5, ±48.75, ±65 mV held (the held inputs come out about 5 % larger), at 0.88 V and at 0.87 V common mode | amp_cal_*, amp_conv_* |
| `bench/model/cmp_trip.sp` | trip points of sacmp at 0.88 V and two sacmp_p at 0.64 V by a 0.5 mV-a-strobe ramp | cmp_*_offset |
| `bench/boot_track.sp` with its post | held amplitude and rms error after a sine fit, 4.9 MHz at −0.5 dBFS | samp_gain, samp_k3 |
| `bench/model/noise.sp` | the noise bench's estimate at the run's temperature, with a 100 ps step in its bias transient | samp_noise, amp_noise, cmp_c_noise, cmp_f_noise |

The weights deck holds every plate with an ideal source, and the model's arrays act on
that small-signal capacitance. A plate that the sampling switch has let go of sees its loads
in another state, and a full-scale sample swings it far from the common mode, so the held
charge acts on the arrays as a slightly larger input. The coarse-stage deck measures this
directly. It samples four DC inputs through bootsw, applies each input's code at once and
reads the residue. With the arrays' own step (from the weights deck) taken off, the rest is
fitted as held·(1 + plate_k1) + plate_k3·held³. At tt without mismatch the fit gives
plate_k1 = 0.30 % and plate_k3 = 0.18 % /V², so a 0.92 V input acts as 0.45 % larger. An
earlier form of the model took only a third-order term from the plates' mean capacitance
over a 0.46 V swing under the ideal holders, and its codes stayed up to 2 LSB nearer
mid-scale than the transistors' (doc/notes/model-agreement-gain.md).

The conversion common mode is taken 10 mV below the calibration one. That is the bound of
the project row plate_cm_shift, and adc_steps measures the shift in that direction (−0.8 to
−2.1 mV). The sampler's error is measured on one side and taken as odd-order, so it doubles
differentially, and it is fitted as a third-order term at 4.9 MHz. At lower input
frequencies the model therefore overstates the sampler's error. The noise draws are the
noise deck's terms times 2, the factor that the noise row's estimate carries for what
`.noise` cannot see, and they are an estimate. The coarse comparator is given the fine
comparator's noise, because the noise deck simulates only sacmp_p.

## Testbench

`model/adc_model_tb.sv` drives clk_bit, clk_smp and rst_n as adc_steps does (160 MHz,
10 MHz high for 15.6 ns, reset released at 37 ns) and waits for the calibration. It stops on
an unknown output code and on an output with no converted sample behind it.

| Mode | Input | Record |
|---|---|---|
| `+mode=sine` | 4096 samples of a coherent sine at −0.5 dBFS of 2 Vpp, 2007 cycles (4.9 MHz) or `+cycles=N` | `codes.txt`, one code a line |
| `+mode=transitions` | 1022 bisections advanced together, one conversion a sample, 12 rounds (`+rounds=N`), each in a bracket of ±16 ideal LSB | `levels.txt`, 511 transition levels in V |
| `+mode=steps` | the 12 inputs of adc_steps, sampled by samples 11 to 22 as there | `steps.txt`, input and code |

The transition search freezes the noise draws after calibration, so that every conversion
repeats the same draws and the bisection sees a fixed transfer curve. Fine arrays a and b
swap roles every sample, and the fine comparators' offsets give even and odd samples
slightly different curves. Each transition is therefore searched at both sample parities,
and its level is the mean of the two, the level a histogram of the mixed samples would
find. That doubles the count to about 12,300 conversions.

## Benches

| Bench | Runs | Figures |
|---|---|---|
| model | block decks, then the sine at gain scales 1, 0.7 and 1.3 and the transition levels | sndr_db, dnl_lsb, sndr_change_db, inl_lsb, sfdr_db, thd_db, signal_dbfs, sndr_7_db, sndr_13_db, gain_cal, gain_conv, amp_offset_mv, cmp_*_offset_mv, r_gain, cal_delta_mean, cal_errors |
| model_agree | block decks at tt, adc_steps itself, then the model on the same 12 inputs | code_diff_lsb, code_diff_signed_lsb, worst_step |
| model_frequency (sweep/model_sweep.toml) | block decks, then sines of 103 to 2047 cycles (0.25 to 4.997 MHz) | sndr_*mhz_db, sfdr_*mhz_db |

SNDR, DNL and INL are computed by `schedinterp.spectrum` and `schedinterp.linearity`. The
parameters of each run are kept in its folder as `model.params`, and the CPU time of each
step in `cpu.txt`.

## Results

Figures from the model with parameters from the block decks at each corner (schematic
blocks with the extracted amplifier), `signoff sim -j 1 --out build/signoff/model_CORNER
signoff/schedinterp.toml model --corner CORNER --samples 3`, three mismatch seeds each. The
spread is the lowest and highest of the three.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sndr_db | at least 50 (stretch 53) | 54.67 to 54.74 | 54.88 to 55.04 | 53.71 to 54.78 |
| dnl_lsb | at most 0.8 | 0.20 to 0.28 | 0.13 to 0.20 | 0.25 to 0.61 |
| sndr_change_db at 0.7 and 1.3 times the gain | at most 0.7 (stretch) | 0.20 to 0.51 | 0.07 to 0.36 | 0.26 to 0.60 |
| inl_lsb | | 0.24 to 0.38 | 0.21 to 0.27 | 0.31 to 0.75 |
| sfdr_db | | 69.7 to 73.8 | 71.0 to 74.9 | 63.1 to 77.0 |
| gain_cal, gain_conv | | 5.36 to 5.41, 5.48 to 5.52 | 6.92 to 6.98, 7.08 to 7.13 | 4.54, 4.59 to 4.62 |
| r_gain | | 178 to 180 | 146 | 195 to 207 |

The lowest gain gives the least margin, as the design review expected: at ff_hot one seed
has a DNL of 0.61 LSB and an SNDR change of 0.60 dB, against budgets of 3/A = 0.66 LSB and
0.7 dB. The rounding of Dp - Dm in the calibration sets both (R = 205 for a mean Dp - Dm
of 20.1 in that seed).

model_agree at tt gives 2 LSB against the limit of 1, and the cause is open
(`doc/notes/model-agreement-gain.md`).

The planted fault `tests/faults/shift_cap_two_units.patch` draws the shift capacitor of
cdac6 as two units. Run at tt without mismatch (`signoff sim signoff/schedinterp.toml model
--corner tt --samples 0` on a patched copy), the model bench then gives dnl_lsb = 1.11 against
the limit of 0.8, SNDR 43.1 dB and INL 4.8 LSB, and the calibration of the 1.3 times gain run
fails (mean Dp - Dm reaches 56, above the window of 48). Without the patch the same run gives
dnl_lsb = 0.29 and SNDR 54.65 dB.

SNDR over the input frequency at tt without mismatch (`signoff sim sweep/model_sweep.toml
model_frequency --corner tt --samples 0`) stays between 54.65 and 54.69 dB from 0.25 to
5.0 MHz, with SFDR 68.5 to 69.4 dB. It is flat by construction, because the sampler's error
is fitted at 4.9 MHz and applied at every frequency, which overstates it below 4.9 MHz.

