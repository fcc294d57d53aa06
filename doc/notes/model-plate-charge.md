# Model: codes of large inputs one to two LSB nearer mid-scale than the transistors'

## Symptom

The first model_agree run at tt (block decks, adc_steps on transistors, then the model on
the same 12 inputs) gave a largest code difference of 2 LSB against the limit of 1. The
model read 24, 72, 125 at -0.92, -0.73, -0.52 V where the transistors read 23, 71, 124, and
409, 452, 493 at 0.61, 0.78, 0.94 V where they read 411, 454, 494. Both calibrated to the
same R (178) and offset (0.17 to 0.18 LSB), and both gave 256 at 0 V.

## Cause

The model's coarse arrays used the plate capacitance from a 10 mV step about the common
mode. The bootstrapped switches' junctions, the comparator's input gates and the
amplifier's input pair add capacitance that grows away from the common mode, and a sample
moves each plate by up to 0.46 V before the SAR brings it back. The weights deck, extended
to swing the plate 0.46 V up and down, found the mean capacitance 0.35 % above the
small-signal one on both sides (1.1226 pF against 1.1187 pF at tt). That is a third-order
term of about 0.004 /V² on the held input, 0.8 LSB at 0.92 V. The sampler's gain was
checked too: a DC deck with both switches on their loaded plates gave 0.9907, the same as
boot_track's sine, so it was not the cause.

## Fix

The weights deck swings each coarse plate and the model bench turns the mean capacitance
into `plate_k3`, which the model applies to the held input. See the model_agree result in
`doc/model.md`.
