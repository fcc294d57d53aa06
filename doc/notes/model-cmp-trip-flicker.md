# Model: comparator trip points with decisions that flicker

## Symptom

The first model run with mismatch (tt, three seeds) failed in every seed: the comparator
deck found three output changes on fine comparator a or b instead of one, and the bench
stopped with "no single trip point". The nominal runs at the three corners had passed.

## Cause

With a 100 ps step ceiling, a sacmp_p whose mismatch moves its trip point off the ramp's
0.5 mV grid can decide high, low, high on consecutive strobes next to the trip point. The
same seed with a 20 ps ceiling found trip points 0.5 to 1 mV away (sample 1: -4.25 and
-3.25 mV against -3.75 and -4.25 mV).

## Fix

The first fix took the trip point from the count of low decisions and accepted flicker
over at most four strobes. The nominal ss_cold run then failed the same way with flicker
over twelve strobes (6 mV) on fine comparator a, so the step ceiling went back to the
20 ps of `bench/cmp_offset.sp`. At 20 ps the seed above steps cleanly (first high one
strobe after the last low on all three comparators), and at 50 ps it still flickered over
two to three strobes. The count and the four-strobe guard stay, so that a few flickering
decisions are averaged and a comparator without a single trip point still stops the bench.
The deck costs about 35 s of CPU time instead of 13 s.
