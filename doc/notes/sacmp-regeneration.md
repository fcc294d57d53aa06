# sacmp_p: slow regeneration at 1.62 V and -40 C

## Symptom

With standard-Vt devices in both cross-coupled pairs, `sacmp_p` took 1.49 ns to decide 0.5 mV at ss_cold and the nominal 0.72 V common mode, and 1.42 ns at the 0.85 V end of the fine range. The limit is 1.5 ns.

## Cause

In a PMOS-input StrongARM the output nodes rise from ground during evaluation. The PMOS latch pair stops conducting once the outputs are within one |Vtp| of its sources, which sit near vdd, and the NMOS latch pair only starts conducting at Vtn. At ss_cold the two thresholds add up to about the supply, so the outputs parked near 0.65 V with both pairs near threshold, and regeneration ran with a time constant of about 190 ps.

## Fix

Both latch pairs use lvt devices: `pfet_01v8_lvt` 4/0.35 above and `nfet_01v8_lvt` 3/0.15 below. Together with a wider tail (12 um) and stronger NAND devices this brings the decision to 0.93 ns at ss_cold with the nominal common mode and 1.29 ns at 0.85 V. The same NMOS-latch change in `sacmp` took it from 1.02 ns to 0.91 ns at its 0.75 V end, before the noise fix changed its sizes.
