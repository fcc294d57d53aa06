# Real-number model

The model is `model/adc_model.sv`, SystemVerilog run in Icarus around the real controller
(`rtl/sar_ctrl.sv` with its two `fine_sar` engines). Every analog block is replaced by the
equation it obeys, and every number in those equations is measured by a short block deck at
the same corner and mismatch seed as the run. It gives the figures that need records too
long for transistors: SNDR from a 4096-sample sine, DNL and INL from all 511 transition
levels, and the SNDR change when the amplifier gain moves by ±30 %.

## Equations

All voltages are differential unless a side is named. The controller's pointers, clears and
tie forces reach the core ctrl_delay after their clock edge, the comparators' rails set the
bit latches, and the latches switch the arrays. The controller reads the array bits from the
up latches and the seventh fine decisions from the fine comparators' output stages, both
driven by the model. Times in the model are measured from clk_bit's edge at the pin.

| Block | Model | Parameters |
|---|---|---|
| sampler (bootsw) | at the falling edge of clk_smp, held = samp_gain·vin + samp_k3·vin³ + samp_noise·n; while smp_cal is high, held = samp_noise·n (vcm on both plates); then held + plate_k1·held + plate_k3·held³, the held input as the coarse arrays see it | samp_gain, samp_k3, samp_noise, plate_k1, plate_k3 |
| coarse arrays (cdac6) | each side: plate = ±held/2 + (vrefp − vrefn)·Σ C_k (s_k − s_k,track) / C_total, with s_k the controls from the bit latches (hi_p = up.qb, lo_n = up.q, lo_p = down.q, hi_n = down.qb, lsb_p = up0.qb, lsb_n = down0.qb) and from the controller (sft), and the track state hi = 1, lo = 0, lsb = 1, sft = 1; less what has not settled (below) | c6p_*, c6n_* (12 controls and total) |
| amplifier (dynamp) | on every rising edge of clk_bit while amp_en is high, out = y0 + amp_gain_scale·(curve(x + amp_offset) − y0), clipped at ±amp_swing, x the coarse residue plus amp_noise·n, y0 = curve(0); the curve is the calibration one for a sample tracked while smp_cal was high, else the conversion one; out is held on the selected fine array (sel_a, sel_b) | amp_cal_in0..8, amp_cal_out0..8, amp_conv_in0..8, amp_conv_out0..8, amp_gain_scale, amp_offset, amp_noise, amp_swing |
| fine arrays (cdac7 a, b) | plate difference = held output + the same sum over hi6..hi1, lo6..lo1 about the reset state (hi = 1, lo = 0), each side with its own weights; less what has not settled | c7ap_*, c7an_*, c7bp_*, c7bn_* |
| settling | every change of an array's controls at time t_s is a step Δ of its plate difference; at time t what is left of it is Δ until t_s + settle_delay, then Δ·exp(−(t − t_s − settle_delay)/settle_tau); a plate that the sampler or the amplifier writes keeps nothing of its earlier steps | c6_settle_delay, c6_settle_tau, c7_settle_delay, c7_settle_tau |
| comparators (sacmp, sacmp_p) | strobed strobe_delay after a rising edge of clk_bit whose enable was high; v = input − trip − noise·n at that instant; after t_d = max(delay + regen·ln(0.5 mV/\|v\|), delay_min) the rail of its sign rises; v = 0 never decides; a decision not made within the half period raises no rail; the rails fall strobe_delay after clk_bit falls. The fine comparators' output stages go both high at the strobe and show the decision with the rail, and the controller sees them cmp_read_ahead later (0 unless a testbench sets it) | cmp_c_offset, cmp_a_offset, cmp_b_offset, cmp_c_noise, cmp_f_noise, cmp_c_delay, cmp_c_regen, cmp_c_delay_min, cmp_f_delay, cmp_f_regen, cmp_f_delay_min, strobe_delay |
| bit latches | a pair a decision; up is set while its pointer is high, dp is high and dn low, and down is not set; down is set while its pointer is high and dn is high and dp low, or the tie force of its bit's line (index mod 3) is high, and up is not set; the controller raises the force on every bit, so it sets down only where no rail has; the clear holds both at 0; the arrays and the controller's read of the up latch see a change latch_delay later | latch_delay, ctrl_delay |

n is a unit normal draw from `$dist_normal` with the seed `noise_seed`. The curve is
piecewise linear between its nine points and is extended by its end segments. The fine
span clips by itself, since a fine SAR can only reach codes 0 and 127.

Only a step that has not settled by the next strobe moves a decision, so the model sees
what the timing leaves: the decision delay, the bit latch and the dead time come off the
bit period, and the rest is the settling tail. With the block decks at tt the coarse MSB
step (0.5 V) has 5.5 ns of tail at a time constant of 0.11 ns and the fine MSB step
(0.25 V) 5.3 ns at 0.25 ns, so neither leaves a microvolt. A coarse decision that an
unsettled step turns is still corrected by the fine SARs while the residue stays inside
the fine span; a fine one is not. As an example, time constants of 3 ns (coarse) and 2 ns
(fine) in `model/default.params` take the sine's SNDR from 54.96 to 53.04 dB. A tie is a
decision of exactly zero input, which in a noiseless run happens where a calibration
conversion lands on a threshold; its latch is forced to the 0 side ctrl_delay +
latch_delay after the falling edge. The code of an array bit is the state of its up latch,
read a cycle after the force, so a decision that lands late still counts in the code exactly
as it moved the array. Only the seventh fine decision is read from a comparator, and a late
one reads as 0, an error of one fine LSB.

`amp_gain_scale` multiplies the curve about its zero-input output, so the gain moves and the
offset and the shape of the compression stay. It is 1 in every parameter file and is set
by the testbench's `+gain_scale=` for the gain-spread runs.

## Parameter file

Parameters come from a plain text file given by `+params=FILE`, one `name value` a line in
SI units (V, F, s), with `#` comments. An unknown name, a line that is not `name value`, or a
parameter left unset stops the model. Once the model sets `params_loaded`, a testbench may
override any parameter by hierarchical assignment, call `set_amp_linear(gain, offset)` to
replace both curves by a straight line, call `reseed()` after changing `noise_seed`, and
call `tabulate_arrays()` after changing a weight, because the arrays' plate differences are
tabulated once for every latch state. `model/default.params` holds nominal values from the
architecture's sizing and timing from the block decks at tt, for benches that need no corner.

ctrl_delay is not measured by a deck. It is the controller's output delay budget of the
run's corner (1.45 ns at tt, 2.8 ns at ss_cold, 1.0 ns at ff_hot), the least delay that the
whole-converter bench gives its co-simulated controller and the most that the routed logic
may take.

## Block decks

The model bench runs these decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so they
see the corner, the seed and the extracted amplifier of the run.

| Deck | Measures | Model parameters |
|---|---|---|
| `bench/model/weights.sp` | each control's capacitance by charge, each plate's total by a 10 mV step, both cdac6 sides and the four cdac7 instances, with bootsw, the comparators, dynamp and 40 fF wiring on the plates | c6*, c7* |
| `bench/model/coarse_stage.sp` | four DC inputs (±0.46, ±0.92 V) sampled by bootsw onto the coarse plates, a fixed code applied at once, and the residue read 20 ns later | plate_k1, plate_k3 |
| `bench/model/amp_curve.sp` | the amp_gain sequence at 0, ±16.25, ±32.5, ±48.75, ±65 mV held (the held inputs come out about 5 % larger), at 0.88 V and at 0.87 V common mode | amp_cal_*, amp_conv_* |
| `bench/model/cmp_trip.sp` | trip points of sacmp at 0.88 V and two sacmp_p at 0.64 V by a 0.5 mV-a-strobe ramp | cmp_*_offset |
| `bench/model/decision.sp` | clk_bit through the core's strobe buffers and gate; sacmp at 0.88 V and sacmp_p at 0.64 V common mode, held at 10 and 100 mV of either sign, each rail loaded by twelve bit latches and 25 fF; delay from the strobe to the first rail, averaged over the two signs | strobe_delay, cmp_c_*, cmp_f_* (delay, regen, delay_min) |
| `bench/model/settling.sp` | the MSB bit latches of a cdac6 pair and a cdac7 pair wired as in the core, set by a rail edge; floating plates with the comparators, the amplifier and the sampling switches as loads, ideal references; rail to control, then the 1 % and 0.1 % points of the plate difference's step | latch_delay, c6_settle_*, c7_settle_* |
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

The decision deck's regeneration constant comes from the delays at 10 and 100 mV,
regen = (t_10 − t_100)/ln 10, and the delay at 0.5 mV from t_10 + regen·ln 20; the 100 mV
delay is the floor. At tt without mismatch this law gives 317 ps for 1 mV against 313 ps
simulated. The deck does not take the trip points from cmp_trip: a mismatch sample draws
each deck's devices afresh, so the two decks' comparators have different offsets, and
held 1 mV about the trip deck's trip point a sample's comparator decided the wrong way. Averaging
the two signs leaves an error of regen·e²/2v² for an offset e, about 2 ps for 5 mV at
10 mV. The settling deck fits its exponential to the tail, where it decides a
code: settle_tau = (t_0.1% − t_1%)/ln 10, and the dead time puts the 1 % point where the
exponential has it. The earlier part of a step is then modelled as slower than it is, which
only matters at a strobe that comes that early. One direction of the step is simulated,
because either decision moves one half of each array up and the other down, and both
directions gave the same figures to 0.1 % at tt. The references of the settling deck are
ideal sources, so the drop of the reference pins under the arrays' current is not in it.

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
| model | block decks, then the sine at gain scales 1, 0.7 and 1.3 and the transition levels | sndr_db, dnl_lsb, sndr_change_db, inl_lsb, sfdr_db, thd_db, signal_dbfs, sndr_7_db, sndr_13_db, gain_cal, gain_conv, amp_offset_mv, cmp_*_offset_mv, c6_settle_tau_ns, c6_settle_delay_ns, c6_settle_lsb, c7_*, cmp_c_delay_ns, cmp_f_delay_ns, cmp_*_regen_ps, latch_delay_ns, strobe_delay_ns, ctrl_delay_ns, r_gain, cal_delta_mean, cal_errors |
| adc_steps (at tt without a mismatch sample) | the whole converter on transistors, then the block decks and the model on the same 12 inputs, with the controller delay that the transistor run measured | code_diff_lsb, code_diff_signed_lsb, worst_step, model_ctrl_delay_ns |
| model_frequency (sweep/model_sweep.toml) | block decks, then sines of 103 to 2047 cycles (0.25 to 4.997 MHz) | sndr_*mhz_db, sfdr_*mhz_db |

c6_settle_lsb and c7_settle_lsb are what is left of each array's MSB step at the next
strobe after a 0.5 mV decision, in the array's own code (2 V/64 for the coarse SAR, 1 V/128
for a fine SAR): the bit period less the decision delay, the latch delay and the dead time,
against the settling time constant. The architecture asks for a quarter.

SNDR, DNL and INL are computed by `schedinterp.spectrum` and `schedinterp.linearity`. The
parameters of each run are kept in its folder as `model.params`, and the CPU time of each
step in `cpu.txt`.

## Results

The table below is from the model before the bit latches, when the controller moved every
switch and the arrays settled at once; the figures of the present model follow it.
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

The present model at tt, without mismatch and at mismatch samples 1 to 3 (schematic blocks
with the extracted amplifier, the bench's netlist with the bitlatch schematic added, as the
model bench's cell list does not hold it yet):

| Figure | tt | samples 1 to 3 |
|---|---|---|
| sndr_db | 54.50 | 54.49 to 54.66 |
| dnl_lsb | 0.29 | 0.19 to 0.24 |
| sndr_change_db | 0.20 | 0.34 to 0.94 |
| inl_lsb | 0.38 | 0.32 to 0.37 |
| sfdr_db | 65.8 | 66.9 to 67.4 |
| c6_settle_tau_ns, c6_settle_delay_ns | 0.111, 0.319 | 0.124 to 0.360, 0 to 0.292 |
| c7_settle_tau_ns, c7_settle_delay_ns | 0.254, 0.277 | 0.252 to 0.286, 0.228 to 0.291 |
| c6_settle_lsb, c7_settle_lsb | 8e-21, 2.5e-8 | at most 1.8e-6, 2.2e-7 |
| cmp_c_delay_ns, cmp_f_delay_ns (0.5 mV) | 0.325, 0.504 | 0.327 to 0.334, 0.503 to 0.514 |
| latch_delay_ns, strobe_delay_ns | 0.147, 0.260 | 0.146 to 0.148, 0.261 to 0.263 |

At tt the model gives the same codes as the model before the bit latches on the same
parameters, because the timing leaves nothing unsettled. In sample 2 the coarse plate
difference overshoots its final value by 0.07 % about 2 ns after the step, and its approach
from 1 % to 0.1 % is slower than an exponential; the fit then gives 0.36 ns and no dead
time, which overstates the tail. Sample 3's SNDR change of 0.94 dB at 0.7 times the gain,
above the 0.7 dB stretch row, comes from the rounding of a noiseless calibration (mean
Dp − Dm of exactly 16, R = 256) that the design review's S6 expected; the same parameters
with sample 1's noise draws give 0.03 dB. Until the fix in
doc/notes/model-params-loaded-event.md every sample drew sample 1's noise in its sines.

model_agreement at tt was 2 LSB in the first cut; the held charge's gain measured by the
coarse-stage deck brought it to 1 LSB (`doc/notes/model-agreement-gain.md`), and CI's run of
commit 90cf54e gives 1 LSB from adc_steps' own tt run.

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

