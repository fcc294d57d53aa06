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

The deck takes the trip point from the count of low decisions, which averages a flicker,
and accepts flicker over at most four strobes (2 mV). Its comment states the 1 mV
agreement with a 20 ps ceiling, well inside the 5 mV offset sigma that the model needs to
represent.
