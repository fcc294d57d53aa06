# model_agree: model codes 2 LSB from the transistors' at 0.61 V

## Symptom

model_agree at tt (block decks, adc_steps on transistors, then the model on the same 12
inputs, schematic blocks with the extracted amplifier) gives a largest code difference of
2 LSB against the limit of 1. The codes are:

| Input (V) | -0.92 | -0.73 | -0.52 | -0.3125 | -0.14 | 0 | 0.171875 | 0.33 | 0.5 | 0.61 | 0.78 | 0.94 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors | 23 | 71 | 124 | 177 | 220 | 256 | 300 | 340 | 383 | 411 | 454 | 494 |
| model | 24 | 72 | 125 | 177 | 221 | 256 | 299 | 339 | 382 | 409 | 453 | 493 |

Best-fit lines give 253.6 codes/V for the transistors and 252.0 codes/V for the model, so the
model's gain is 0.6 % low. The offsets agree (256.1 and 255.9 at 0 V), as do R (178) and the
calibrated offset (0.18 and 0.17 LSB).

## What was found

The raw codes show where the difference sits. Where both give the same coarse code, the
model's fine codes put its residue 0.8 % of the input nearer zero: at -0.3125 V both give
D1 = 22, with Dp, Dm = 66, 43 on transistors and 68, 45 in the model, and at 0.61 V both
give D1 = 51, with 71, 49 against 68, 45. The held input, or the arrays' scale against it,
is therefore 0.8 % smaller in the model.

The model's sampler gain is 0.9906 (boot_track's held amplitude over its source). Two more
decks gave the same: both switches on their loaded plates at five DC inputs (0.9907), and
both switches on a differential 4.9 MHz sine with clk_smp through the core's own buffer
(0.9903, read from 1 to 80 ns after the edge). The coarse plates' charge beyond linear
(plate_k3) is 9e-4 /V² at tt and moves the codes at ±0.9 V by a quarter of an LSB. Neither
explains 0.8 %.

Inside the core the held sample is the same. The adc_steps deck of the model_agree run,
run once more with the plate difference read 3 ns after each sampling edge, gave held
values of 0.9907, 0.9909 and 0.9907 times the input at -0.92, 0.61 and 0.94 V, where the
model holds 0.9906 times the input plus its third-order terms. The same run's supply
figures put 21 uA on vrefp and vrefn, 0.2 mV across their 10 ohm, so the references do not
explain it either.

## Open

The cause is not found. It lies between the held sample and the fine codes: the arrays'
scale against the held charge, or the residue that reaches the amplifier. One difference
is known: adc_steps puts the coarse plates' common mode at 0.860 V before the evaluations,
while the weights deck holds them at 0.88 V and the amplifier deck evaluates at 0.88 and
0.87 V. The next runs are the weights and the curve at 0.86 V, and the residue on the
plates inside adc_steps before the first evaluation against the model's. The row
model_agreement stays missed (2 LSB at tt).
