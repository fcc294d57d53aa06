# Model: the decision deck cannot borrow the trip deck's trip points

## Symptom

The first decision deck held each comparator at ±1, ±10 and ±100 mV about the trip point
that `bench/model/cmp_trip.sp` had printed for the same corner and sample. At tt without
mismatch it ran, but at each of the three mismatch samples at tt the coarse and fine
comparators decided +1 mV and −1 mV the same way ("did not decide at strobe 2"), so their
trip points lay more than 1 mV from the trip deck's (−1.75 mV coarse, +3.25 mV fine a, in
sample 1).

## Cause

A mismatch sample draws every device of a deck afresh, in the deck's own order, so the
comparator of one deck is not the comparator of another: only the distribution of the
offsets is shared, not the draw. The model takes each block's figures from its own deck,
which is sound, but a deck cannot be set up from another deck's draw.

## Fix

The decision deck needs no trip point. It holds each comparator at ±10 and ±100 mV and
averages the two signs, which leaves an error of regen·e²/2v² for an offset e (about 2 ps
for 5 mV at 10 mV), and takes the delay to whichever rail rises first. The
delay at 0.5 mV is extrapolated from 10 mV with the constant from 10 and 100 mV. At tt
without mismatch that gives 317 ps for 1 mV against 313 ps simulated at 1 mV, and the three
samples at tt run (10 mV delays of 279 to 283 ps coarse, 444 to 450 ps fine).
