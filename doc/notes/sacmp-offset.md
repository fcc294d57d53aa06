# sacmp_p: offset sigma above 5 mV

## Symptom

With a 12/0.35 `pfet_01v8_lvt` input pair, 30 mismatch samples at tt gave an offset sigma of 5.7 mV for `sacmp_p`, with one sample beyond 15 mV. The target is 5 mV.

## Measurement

The offset was found outside the registered bench. Each comparator is strobed 50 times at the bit-clock timing while its differential input ramps slowly through 50 mV (1 mV a strobe), and the trip point is the input at the first strobe that returns outp = 1. Mismatch comes from the kit's own models (`MC_MM_SWITCH=1`) with seeds 1 to 30.

## Cause and fix

Doubling the pair's gate area (8 to 16 um², with L = 0.5 um for both) took sigma from 5.0 to 3.8 mV, so the pair accounts for about 4.7 mV at 8 um² and the rest of the cell for about 1.9 mV. `pfet_01v8_lvt` matches worse than the NMOS pair of `sacmp`, so the final pair is 32/0.5 in four fingers. With the faster latch devices from the regeneration fix, sigma is 4.1 mV. The larger pair raises the energy per decision, mostly by charging its gate capacitance from the tail node, to about 630 fJ at tt.

| Cell | Input pair | Offset sigma, 30 samples at tt (mV) |
|---|---|---|
| sacmp | nfet_01v8_lvt 16/0.35 | 2.6 |
| sacmp_p | pfet_01v8_lvt 32/0.5 | 4.1 |
