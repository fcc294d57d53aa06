# Model: loops over real arrays made the Icarus run five times slower

## Symptom

The first model took 13.9 s of CPU time for one 4096-sample sine and 57 s for the
transition levels. The controller alone, with the analog equations replaced by random
decisions, took 2.3 s for the same sine.

## Cause

Each array voltage was a loop over twelve real weights inside an automatic function, called
at every strobe and every amplifier edge. vvp allocates a frame for every call of an
automatic function and indexes real arrays slowly inside loops. Static functions alone
brought the sine to 11.1 s.

## Fix

Each plate's shift is written out as one expression over its twelve controls, with constant
indices, in static functions (`coarse_p`, `fine_ap` and so on). The sine now takes 5.0 s
and the transition levels, at 12 bisection rounds of 1022 searches, about 15 s (measured
with `time vvp` on the nominal parameters, alone on the machine).
