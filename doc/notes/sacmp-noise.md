# sacmp: input-referred noise above 400 uV

## Symptom

The first `sacmp` (8/0.35 input pair, 4 um tail) integrated on its drain nodes for only 95 ps at tt. The estimate below gave 458 uV rms at tt and 572 uV rms at ff_hot (85 C), against a target of 400 uV.

## Estimate

ngspice has no periodic noise analysis, so the figure is an estimate. We run `.noise` on the input pair and tail at evaluation bias (tail fully on, drains held at vdd/2, inputs at the common mode) and take the white input-referred density at 2 GHz. That density is integrated over a boxcar of length T, the time from the strobe's 50 % point until the output common mode has moved 0.4 V from its reset level, when the latch takes over. Then sigma^2 = S/(2T). The latch's own noise is not included.

For an integrating pair this is sigma^2 = 4kT·gamma/((gm/I)·C·dV). Only gm/I, the integrated capacitance and the swing matter, not the tail current. A smaller tail (1 um) lengthened T but only brought the estimate to 407 uV.

## Fix

A 4 x 4 um MIM capacitor (about 35 fF) on each drain node brought the estimate to 250 uV at tt, but the decision then took 1.77 ns at ss_cold with the 0.75 V common mode, where the lvt pair has little overdrive. The final cell doubles the pair to 16/0.35 for a higher gm/I, doubles the tail to 8 um for headroom, and uses a smaller 3 x 3 um capacitor (about 19 fF). The decision at ss_cold is then 0.67 ns at 0.88 V and 0.99 ns at 0.75 V.

| Cell | Density at 2 GHz, tt / ff_hot (nV/rtHz) | T, tt / ff_hot (ps) | Estimate, tt / ff_hot (uV rms) |
|---|---|---|---|
| sacmp | 4.5 / 5.0 | 148 / 112 | 260 / 330 |
| sacmp_p | 4.2 / 4.4 | 209 / 161 | 210 / 240 |
