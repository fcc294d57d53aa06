# adc_steps: the bit latches and the controller's clock chain triple the run time

## Symptom

With the bit latches in the core and the controller clocked through the kit's cells, one adc_steps run at tt took 1645 s of ngspice analysis time (rusage in the run's log), against 523 s for the deck before them. That run shared the 8-core machine with two other adc_steps runs and other workers' jobs (load average 3 to 5). The ff_hot run beside it took 1618 s. The bench's time-out went from 25 to 60 minutes, and model_agree's from 30 to 75.

| Whole run, tt | Before (alone) | With bit latches (three side by side) |
|---|---|---|
| Accepted / rejected time points | 28,786 / 4,729 | 37,473 / 10,269 |
| Newton iterations | 140,159 | 225,757 |
| Device load per iteration | 2.75 ms | 5.24 ms |
| Analysis time | 523 s | 1645 s |

## Cause

Both factors grow. The core had about 600 MOSFETs; it now has about 1,200: 504 in the 36 bit latches (14 each), 40 in the clock chain, about 50 in the strobe-enable latches and their late clock, and 16 more in the comparators' output stages. Device load per iteration follows the device count. The iterations grow because the number of rejected time points more than doubles.

Five variants of the first 250 ns at tt, three at a time on the same machine, show where the time goes:

| Variant | Iterations | Accepted / rejected | Analysis time |
|---|---|---|---|
| deck as built | 20,519 | 3,468 / 923 | 138.6 s |
| controller clocked by an ideal source, no chain | 16,241 | 3,484 / 466 | 115.1 s |
| chain present, controller clocked by an ideal source | 22,291 | 4,114 / 887 | 143.5 s |
| one other-rail inverter a rail in the core, 60 devices fewer | 20,566 | 3,492 / 936 | 128.3 s |
| chain of four delay cells, no clock buffer or port buffer | 19,785 | 3,384 / 828 | 117.2 s (two at a time) |

The chain's sharp internal edges, not the bridge on its output, cause half the rejected time points: with the chain in the deck but unused the rejections stay. Sharing the other-rail inverter across the six latches of a rail saves 7 % and changes the cell's ports, so it was not taken. A chain of delay cells alone saves little.

## Fix

The clock chain is now one delay buffer and two loaded inverters, six stages instead of twelve,
with the same delay at each corner. The bit latch lost its other-rail inverter and one stack
transistor (15 devices with the rd tap, against 18 for the first cell with one), and the coarse
comparator lost its output stage. The measurements are in doc/notes/adc-steps-run-time.md.
