# dynamp: the drop and the held common mode

The plan has the tail stop after a 0.73 V drop, with the array common mode near vrefa/2 (0.725 V) and gm/ID near 7.8 for a gain of 5.7. The circuit stops later than its static trip point, and we centred it on the drop that it really gives.

## What the circuit does

The detector's static trip is 0.79 V at tt (0.74 V at ss_cold, 0.83 V at ff_hot). The common mode falls at about 0.2 V/ns, and det, its buffers and the tail gate need about 0.7 ns to act, so the array comes to rest near 0.64 V at tt (0.60 V at ss_cold, 0.66 V at ff_hot). The drop is therefore about 0.83 V, measured from 1.47 V because the reset switches' gates kick the outputs up by about 20 mV when rst falls. A gain of 5.6 at tt then needs gm/ID near 6.8, which the tail (`nfet_01v8_lvt` 18/0.35) sets by degenerating the pair.

A balanced detector (trip near 0.72 V) brings the array to rest near 0.6 V and leaves about 10 % too much gain. We raised the trip with a 3:1 PMOS-to-NMOS ratio instead of reducing the overshoot further. The ratio does make the trip rise at ff_hot, where the gain is already lowest, which widens the spread from about 1.34 to 1.45 between ss_cold and ff_hot. The fine comparators have PMOS inputs, so 0.6 to 0.7 V suits them.

## The gain still follows the input common mode

The gain depends on the pair's gm/ID, and gm/ID depends on the held input common mode as well as on the corner. At tt:

| Input common mode (V) | Gain |
|---|---|
| 0.85 | 5.96 |
| 0.88 | 5.61 |
| 0.92 | 5.20 |

Across the 0.85 to 0.92 V range this is +6 % and −7 %. Both evaluations of a sample share one common mode and the calibration measures the gain, so this only matters where the common mode moves after calibration. Combined with the corners, it can take the gain to about 7.5 at ss_cold with a 0.85 V common mode and to about 4.5 at ff_hot with 0.92 V. That is inside the specification's 4 to 8 but at the edges of the plan's 4.5 to 7.3, so the model should take its gain from the block simulation at the common mode that the coarse array actually holds.
