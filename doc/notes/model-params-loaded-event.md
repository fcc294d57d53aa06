# Model: the parameters' load event was missed at time 0, and noise_seed with it

## Symptom

With the array tables built in `always @(posedge params_loaded)`, every table stayed 0 and
the model's steps run stopped with "still calibrating at sample 11".

## Cause

The initial block that reads the parameter file raises params_loaded at time 0, before
Icarus had started the always block that waits for it, so the block never ran. The model's
`reseed()` hung on the same event. In every model run before this one the sine's noise
draws therefore started from state 1 whatever noise_seed said: the sine of the old model
gave the same 4096 codes with noise_seed 1 and 2. The transition search was not affected,
because it reseeds every sample.

## Fix

The initial block calls `tabulate_arrays()` and `reseed()` itself before it raises
params_loaded. With noise_seed 2 the sine's codes now differ from those of noise_seed 1,
and with noise_seed 1 they are unchanged. Earlier model figures of mismatch seeds 2 and 3
drew the same sine noise as seed 1.

With each sample's own draws, sample 3 at tt gives an SNDR change of 0.94 dB at 0.7 times
the gain (53.67 dB, mean Dp − Dm exactly 16), against 0.03 dB on the same parameters with
sample 1's draws, so the earlier gain-spread figures of samples 2 and 3 were one draw.
