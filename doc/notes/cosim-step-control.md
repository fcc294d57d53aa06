# adc_steps: XSPICE tightens the time step threefold

## Symptom

With the controller under d_cosim, a 100 ns window of the whole converter took 21 s of CPU
time with the capacitor arrays on transistors and stand-ins for the other blocks. ngspice
printed "Reducing trtol to 1 for xspice 'A' devices".

## Cause

ngspice lowers the truncation-error tolerance from 7 to 1 as soon as a deck holds an XSPICE
device, so every analog edge is taken with about three times as many points.

## Fix

The deck sets `.options xtrtol=7`, which keeps the analog tolerance at ngspice's default;
the bridges' edges are defined by their own 100 ps ramps and the 1 ns output delay, so they
do not need the tighter step. The same window then took 17.7 s. KLU took 21.5 s against 24.2 s
for the default solver, so the deck uses KLU too (the noise bench must not).
