# Model: array sums read the bit latches' controls one step late

## Symptom

The first model with bit latches (`vvp build/model/adc_model_tb.vvp
+params=model/default.params +mode=steps`) gave D1 = 32 with Dp = Dm = 0 for five of the
twelve adc_steps inputs, where the model before the bit latches gave codes from 8 to 61.

## Cause

The array controls were continuous assignments of the latch outputs (hi_p = ~up, and so on),
and the block that records each step of a plate read those wires. It is woken by the same
latch change as the assignments, and Icarus ran it first, so every step was computed from
the controls before the change. The coarse MSB then saw the previous sample's last state.

## Fix

The step block reads the latch registers themselves. The plate difference for every latch
state is tabulated once after the parameters load (`tabulate_arrays()`), because computing
the two plate sums at every latch change made the 4096-sample sine take 12 s of CPU time
against about 4 s before; one table read a change brings it to about 8 s (both on this
machine with other work beside it). The steps and the sine at the default parameters then
gave the old model's codes, code for code.
