# adc_steps: d_cosim's own delay must exceed the step ceiling

## Symptom

With the controller clocked through the chain of standard cells and d_cosim's own delay at 40 ps, a 250 ns window of adc_steps at tt printed "Error: time reversal (1.23643e-07->1.236393706e-07) in Icarus Shim VPI!" 16 times, once near most falling edges of the controller's clock. signoff voids a run whose log holds an error line. Moving the clock's bridge 100 ps after the chain's edge only moved the errors to the rising edges.

## Cause

d_cosim runs Icarus only over accepted time steps. When Icarus produces an output whose due time (its own time plus the model's `delay`) lies before the end of the current step, d_cosim cuts that step short so that ngspice sees the output. If ngspice then rejects the shortened step and retries a shorter one, the retry ends before the time Icarus has already reached, and the shim prints the error. With the old deck's 2 ns delay no output was ever due inside a step, because the step ceiling is 200 ps.

## Fix

d_cosim's delay is 215 ps, above the 200 ps step ceiling, and the clock's bridge is back to 10 ps. The chain carries the rest of the controller's delay, and was shortened by about 0.2 ns to keep the total at 2.81 ns at ss_cold. A 250 ns window at tt then ran without an error.
