# ctrl_tb: a failed nominal case stopped the bench

## Symptom

With the exchanged shift units applied, the first cut of ctrl_tb stopped with `$fatal` after
the nominal case and exited 1. signoff counts a planted fault whose bench crashes as not
caught, so the fault would have been reported as missed although the bench had seen it.

## Cause

The nominal case (gain 5.7, no offsets, 0 V at the pins) gives the codes that the other cases
are compared with, and the bench treated its failure as a reason to stop.

## Fix

The nominal case is now one more gain_spread check. When it fails, the bench carries on, the
comparisons fail with it, and `failures` carries the count. The bench exits non-zero only when
it cannot run at all (a compile error, a missing parameter file, an unknown check name).
