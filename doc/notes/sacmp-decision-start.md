# sacmp_decision: fine comparator read 6.9 ns at a passive crossing

## Symptom

At the crossing of ss transistors with low resistors and capacitors (1.8 V, 27 °C), sacmp_decision printed delay_p_ns = 6.9 for sacmp_p, against 1.5 ns, with no wrong decision (`signoff run crossings/crossings.toml`, schematic). The same deck gave 0.65 ns when ngspice was started by hand without signoff's compatibility mode.

## Cause

The bench left the two output latches to the operating point, which put sacmp_p's NAND latch at its metastable point (0.79 V on both outputs). The latch then settled while the first strobe rose, and the kick of that settling made the first strobe read -0.5 mV as a 1. The second strobe (+0.5 mV) found the output already high, so the bench measured the delay to the next crossing, one strobe later. With the latch started from either decision by `.ic`, the first strobe reads -0.5 mV correctly at this corner, so the comparator itself has no memory of that size.

## Fix

The bench starts both latches from the decision that the first strobe repeats (`.ic` on outp and outn). At the crossing sacmp_p now decides in 0.66 ns, and at tt the figures are unchanged (0.46 and 0.58 ns).
