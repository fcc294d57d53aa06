# adc_steps: one run took 13 to 16 minutes of CPU time

## Symptom

One adc_steps run at tt took 970 s of CPU time with five to eight other simulations on the
8-core machine and 776 s alone (user time read with `/usr/bin/time`). CI runs it seven times.

## Cause

The simulated span cannot shrink. Calibration ends when cal_busy falls at cycle 14 of sample 10
(1090.7 ns), sample 11 is the first one converted after it, and the code of sample 22 leaves the
controller at 2428.2 ns, just inside the 2430 ns transient. Both ends are set by the controller's
own sequence, not by the deck.

Nearly all the CPU time is the analog solver. `rusage all` at the end of the baseline run gave:

| | Baseline |
|---|---|
| Accepted / rejected time points | 44,584 / 8,225 |
| Newton iterations | 197,606 |
| Device load | 750 s of 973 s analysis |
| Factor and solve | 103 s |

Loading the 600 or so BSIM4 devices costs 3.8 ms an iteration. The controller is cheap: a counting
copy of the d_cosim wrapper saw about 1,160 input and 450 output changes in the whole run.

The time points gather at the three edges of each 6.25 ns bit cycle: the rising edge of clk_bit
with the comparators regenerating, its falling edge, and the controller's outputs ramping through
the bridges. Between edges the 100 ps step ceiling sets the step. Gear rejected one step in six,
about twice as many as the trapezoidal rule on the same window, and ngspice leaves device bypass
off.

## Fix

The deck now uses `method=trap` with `bypass=1` and a 200 ps step ceiling. The circuit, the
stimulus and the measurements are unchanged.

| | Before | After |
|---|---|---|
| Options | gear, 100 ps ceiling | trap, bypass, 200 ps ceiling |
| Accepted / rejected time points | 44,584 / 8,225 | 28,786 / 4,729 |
| Newton iterations | 197,606 | 140,159 |
| CPU time alone | 776 s | 523 s |
| CPU time, both runs side by side with four to seven others | 834 s | 428 s |

CPU time is the ngspice process's user time from `/usr/bin/time`. The runs alone had nothing
else on the machine (load average 1.0), and the 523 s run is the deck as committed, with the
controller delay at 2 ns (138,029 iterations). Every other column is at tt with the delay at 1 ns.
The saving depends on the load: bypass cut the device load per iteration by 30 % on a busy machine
(3.8 ms to 2.65 ms) but by only 8 % alone (2.98 ms to 2.75 ms), so a run alone gains a third and
a run among others half.

The step ceiling is the one option that moved a figure. We checked it on the first 400 ns against
a reference run (gear, reltol 1e-4, 50 ps ceiling), taking the amplifier gain as the held residue
on the ping fine array over the coarse residue of a calibration sample. The reference gave 5.345
and the old options 5.329. A 400 ps ceiling gave 5.24, and over the whole run it moved the
calibrated R from 174 to 178 and mean Dp - Dm from 23.4 to 22.8, so the ceiling stays at 200 ps.

With the new options the whole run gave R = 174 again and the same line error (0.561 LSB). The
unrounded codes moved by -0.01 to -0.35 LSB, mostly by the 0.18 LSB shift of the calibrated
offset, and two of the twelve codes (340 and 383) came out one lower. A run with gear, bypass and a
400 ps ceiling moved the same codes by as much, so this is the spread of the simulation, not a
change of the converter. Worked back from the raw D1, Dp and Dm and the calibration in the
trace, the codes of any two option sets we tried differ by one or two fine codes (0.17 LSB each)
at single steps, and the largest distance of an unrounded code from its line was 0.25 to 0.52 LSB.

| Figure | Before | After |
|---|---|---|
| line_error_lsb | 0.561 | 0.561 |
| full_scale_vpp | 2.029 | 2.030 |
| power_mw (every reference counted as a load) | 0.291 | 0.293 |
| mean_dp_minus_dm | 23.42 | 23.50 |
| strobe_after_sample_ns | 3.24 | 3.24 |
| plate_cm_shift_mv | -1.48 | -1.53 |

## Looser tolerances, tried and not taken

Five runs of the committed deck at tt with the 2 ns delay, side by side on the 8-core machine,
compared looser solver tolerances against the deck as it stands. Time is ngspice's own total
analysis time. None was taken: the Newton tolerances save too little, and the looser truncation
and relative tolerances move the codes.

| Options changed | Analysis time | Accepted points | Line error (LSB) | Codes against the deck |
|---|---|---|---|---|
| none | 728 s | 28,085 | 0.59 | |
| vntol 1e-5, abstol 1e-11 | 696 s | 28,111 | 0.59 | the same |
| xtrtol 10 | 705 s | 26,328 | 0.86 | 6 of 12 one or two higher |
| reltol 2e-3 | 615 s | 24,155 | 3.23 | 8 of 12 moved, up to 4 |
| vntol 1e-5, abstol 1e-11, xtrtol 10 | 682 s | 26,294 | 1.16 | 6 of 12 moved by one |

## With the bit latches

The bit latches, the comparators' output stages and the standard-cell chain on the controller's
clock made a run about three times longer (doc/notes/adc-steps-bit-latch-cost.md). The three
corners side by side, with other simulations and a flow on the 8-core machine, took 1,743, 1,660
and 1,748 s of ngspice's elapsed time at tt, ss_cold and ff_hot. A run alone was not timed. The
aim of 6 minutes a run alone stays open in signoff/pending (adc_steps_cpu_time).
