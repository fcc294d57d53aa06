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

## What was tried

| Attempt | Result |
|---|---|
| plate_k3 from the plates' mean capacitance over a 0.46 V swing under ideal holders | codes beyond ±0.6 V moved by a quarter of an LSB; still 2 LSB |
| the plates' total capacitance for a differential 10 mV step instead of a common one (weights deck, tt) | 1.1202 against 1.1190 pF, so the capacitance between the two plates is about 0.6 fF and is not the cause |
| the plate difference inside adc_steps just before the first evaluation, against the model's residue for the same coarse code | the transistors' residue lies 0.53 % of the input further from zero, from -5.0 mV at -0.92 V to +4.9 mV at 0.94 V, while the held samples agree; the arrays act on the held charge as on a 0.5 % larger input |
| a coarse-stage deck (bootsw, both cdac6, the comparator, dynamp and wiring) that samples ±0.46 and ±0.92 V and applies each code at once | the residues show the same effect, 0.34 % at 0.46 V and 0.45 % at 0.92 V, steady from 5 to 50 ns after the code, so no charge leaks away |

## Fix

The coarse-stage deck is now one of the model's block decks (`bench/model/coarse_stage.sp`).
Its residues, with the arrays' own step taken off, are fitted as held·(1 + plate_k1) +
plate_k3·held³, and the model applies that to every held sample. At tt the fit gives
plate_k1 = 0.30 % and plate_k3 = 0.18 % /V². The swing measurement in the weights deck was
dropped. model_agree at tt then gave a largest difference of 1 LSB (met), with the codes

| Input (V) | -0.92 | -0.73 | -0.52 | -0.3125 | -0.14 | 0 | 0.171875 | 0.33 | 0.5 | 0.61 | 0.78 | 0.94 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors | 23 | 71 | 124 | 177 | 220 | 256 | 300 | 340 | 383 | 411 | 454 | 494 |
| model | 23 | 71 | 125 | 177 | 221 | 256 | 299 | 339 | 382 | 410 | 453 | 494 |

That run still had the core without its strobe delay and 2 ns in the bridges
(doc/notes/strobe-delay.md); the model has no timing, and CI runs model_agree on the present
core. Why the held state adds about 0.3 % was not found; the fit takes it as it is measured.
