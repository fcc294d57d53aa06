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

## Cutting the run with the bit latches

CI holds the whole run to 11,000 s of CPU time, and six adc_steps runs are most of it, so
each should take at most 1,300 s of CPU time. We compared each change on the first 300 ns at tt
(reset, start-up and the first two conversions), three runs at a time on the 8-core machine
beside other workers' simulations. Every run in a batch used the controller as it was before
the rd taps (`git show HEAD:rtl/...` built into a folder of its own), the deck's options
unchanged, and figures from ngspice's `rusage all`. Analysis times of identical decks differed
by up to 15 % between batches (131 s and 149 s for the same deck), so the iteration count is the
steadier measure and times are compared only within a batch.

| Window at tt, 300 ns | Equations | Iterations | Accepted / rejected | Load time | Analysis time | Batch |
|---|---|---|---|---|---|---|
| deck as it stood | 7,071 | 24,960 | 4,207 / 1,126 | 97.1 s | 138.2 s | 1 |
| nrd = nrs = 0 everywhere | 4,829 | 25,402 | 4,337 / 1,165 | 103.3 s | 136.4 s | 1 |
| and the 15-device bit latch with rd | 4,901 | 25,269 | 4,334 / 1,168 | 99.1 s | 131.3 s | 1 |
| the same, itl4 = 40 | 4,901 | 25,269 | 4,334 / 1,168 | 86.3 s | 115.6 s | 2 |
| the same, three clkdlybuf4s50_1 (35, 35, 10 fF) | | 22,019 | 3,859 / 879 | 80.6 s | 106.7 s | 2 |
| the same, nothing else changed | 4,901 | 25,269 | 4,334 / 1,168 | 113.2 s | 149.0 s | 3 |
| the same, three clkdlybuf4s50_1 | | 22,019 | 3,859 / 879 | 95.4 s | 125.1 s | 3 |
| the same, one clkdlybuf4s50_1 and two inv_1 | | 18,894 | 3,678 / 763 | 87.4 s | 113.8 s | 3 |
| the same, the 14-device latch with an rd inverter and dummy | | 18,992 | 3,664 / 745 | 89.4 s | 117.4 s | 4 |

Dropping the sub-ohm drain and source resistances of the schematics removes a third of the
equations but saves nothing we can measure, because device load, not the matrix, takes three
quarters of the time. We took it anyway, since the extracted amplifier has none either. cdac7
keeps them, because without them the amplifier's gain at ss, -40 °C and 1.98 V rose from
7.274 to 7.318, past the 7.3 of amp_gain_max_supply (doc/notes/crossings.md). The whole runs
below had nrd = nrs = 0 in cdac7 too. The
15-device bit latch carries the rd tap with 108 devices fewer in the core than the first cell
would with one (18 devices). In batch 1 it was 4 % faster than the old cell without rd, and the
18-device cell took 18,992 iterations in batch 4 against 18,894. A larger itl4 changed no count
at all, so the rejected points are truncation-error rejections, not Newton failures.

The clock chain is the lever that counts. Its twelve stages of sharp internal edges set the
step around every clock edge. One clkdlybuf4s50_1 driving 60 fF into two inv_1 (60 fF between
them, 10 fF of bridge wire) has six stages, and its loaded edges are slow and smooth. It cuts
the iterations by 25 % and the analysis time by 24 % in the same batch. The chain's delay
from clk_bit at the pin (scratch deck, the kit's cell netlists) tracks the corner as the
twelve-stage chain did, and both edges stay later than the routed controller's, whose strobe
enables arrive at most 1.43, 2.91 and 1.01 ns after the rising edge (doc/notes/ctrl-flow-timing.md):

| Chain, delay after the falling / rising edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| clkbuf_4, two clkdlybuf4s50_1, clkdlybuf4s25_1, buf_2 | 1.57 / 1.73 ns | 2.52 / 3.09 ns | 1.18 / 1.33 ns |
| clkdlybuf4s50_1 and two inv_1 | 1.53 / 1.55 ns | 2.60 / 2.68 ns | 1.16 / 1.19 ns |

adc_steps adds about 0.3 ns (the controller's 215 ps and the bridges) to give ctrl_delay_ns.

### Tried and not taken

- Two inv_1 alone, with 80 to 180 fF on each: at ss_cold their edges take most of a half period,
  and the delays stop following the load (2.1 to 2.8 ns after the falling edge, 1.6 to 2.8 ns
  after the rising one), so the clock they pass is no longer a clean one.
- One clkdlybuf4s50_1, with or without a clkbuf_1: at most 1.8 ns at ss_cold, short of 2.5 ns.
- dlygate4sd3_1: its 0.42/0.5 um hvt PMOS falls in a bin whose BSIM4 parameters are rejected at
  ss_cold (Dsub and Pclm negative), and ngspice aborts.
- vntol 1e-5 and abstol 1e-11 on the new deck (300 ns at tt, same batch): 18,381 against 18,720
  iterations and 97.1 s against 93.5 s.
- clk_bit and clk_smp from B sources with tanh edges of the same 100 ps, so that the clock
  makes no breakpoints: 34 % fewer accepted points, but the solver stepped over the clock edges
  (0.6 points inside each edge against 2), strobe_c moved by up to 80 ps and the first sample's
  fine codes changed. The pulse sources stay.
- With the reset held, the run takes 58 points a cycle, of which 31 are the 200 ps ceiling and
  most of the rest the clock's edges. The strobe gates' late clock held still changed nothing
  there.

## Whole run

`signoff sim signoff/schedinterp.toml adc_steps --corner tt --samples 0` (schematic, extracted
amplifier, controller with the rd inputs). Beside it on the 8-core machine ran the deck as it
stood (its own folder, the previous controller), an ss_cold run of the new deck and other
workers' simulations, load average 5 to 6. The ss_cold and ff_hot runs are the same deck run
by hand with the corner's header. Afterwards each tt deck ran once more as our only simulation
(other workers' jobs beside it, load average 1.5 to 3.5), with the same counts. CPU time is user
plus system time of ngspice (the bench's cpu.txt, or `/usr/bin/time`).

| | Deck as it stood, tt | New deck, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| CPU time, three of our runs side by side | 1,540 s | 1,216 s | 1,195 s | 1,040 s |
| CPU time, our only run | 952 s | 755 s | | |
| Newton iterations | 226,662 | 181,496 | 175,253 | 190,384 |
| Accepted / rejected points | 37,576 / 10,249 | 33,536 / 7,958 | 32,780 / 6,582 | 35,216 / 8,689 |
| Device load, side by side | 1,134 s | 938 s | | 810 s |
| Equations | 7,071 | 4,736 | 4,736 | 4,736 |

The three corners ran again later with the controller rebuilt from the newer RTL, side by side
and with less else on the machine. The counts, codes and figures came out the same, in 829,
810 and 872 s of CPU time at tt, ss_cold and ff_hot.

The run is 21 % shorter than the deck as it stood, both side by side and alone, with 20 % fewer
iterations. The device count stayed about the same (the rd taps add what the chain and the
coarse output stage give back), so the load per iteration did too. The CPU time of one and the
same deck moves by 60 % with the machine's load, so the 2,014 to 2,147 s that CI measured for
the old deck would be about 1,600 to 1,700 s for the new one under the same load.

| Figure | CI, tt | Deck as it stood, tt | New deck, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| line_error_lsb | 0.59 | 0.595 | 0.737 | 0.366 | 0.855 |
| full_scale_vpp | 2.019 | 2.019 | 2.018 | 2.048 | 1.987 |
| power_mw | 0.417 | 0.417 | 0.418 | 0.357 | 0.513 |
| mean_dp_minus_dm | 22.6 | 22.58 | 23.08 | 28.42 | 20.08 |
| strobe_after_sample_ns | 3.25 | 3.25 | 3.23 | 3.31 | 3.21 |
| plate_cm_shift_mv | -1.3 | -1.29 | -1.36 | -0.85 | -2.23 |
| strobes enabled / missing / extra | 461 / 0 / 0 | 461 / 0 / 0 | 461 / 0 / 0 | 461 / 0 / 0 | 461 / 0 / 0 |
| ctrl_delay_ns | 1.89 | 1.892 | 1.84 | 2.873 | 1.447 |
| latest_rail_after_fall_ns | | -2.38 | -2.44 | -1.78 | -2.58 |
| latest_rail_reset_ns | | 0.908 | 0.669 | 0.987 | 0.537 |

At tt the stepped codes are 23, 71, 124, 176, 220, 256, 300, 340, 383, 411, 454 and 494. Only the
fourth differs from the deck as it stood (177), which moves the line error from 0.59 to
0.74 LSB; a code one apart is within the spread of the simulation described above. At ss_cold
they are 26, 74, 126, 178, 221, 256, 299, 339, 381, 409, 451 and 491, and at ff_hot 19, 68, 122,
175, 220, 256, 301, 342, 385, 413, 457 and 498. latest_rail_reset_ns fell too, with both the
lighter rails and the sacmp_p of the same run; we did not separate the two.

## In CI

CI's run of commit 90cf54e (`.ci/run` on a fresh clone, four simulations at once on the 8-core
machine, nothing else running) took 825 to 927 s of CPU time for each of the six adc_steps runs
(cpu.txt of each run), against 2,014 to 2,147 s for the deck before in a CI run with up to eight
at once. The whole CI took 8,286 s of CPU time.
