# Mismatch spread of the blocks

The spread of offsets and weights comes from seeded runs of the short block benches at tt, with the kit's mismatch models, made by `make mismatch` (`signoff run mismatch/mismatch.toml`, seeds fixed by signoff, samples 1 to 30, or 1 to 10 for the amplifier). The comparators and arrays are simulated from their schematics. The amplifier rows come from its extracted layout with the 1 µm detector NMOS (`signoff sim mismatch/mismatch.toml amp_gain`), where each finger of the input pair is a device with its own mismatch draw. The model of the converter takes these numbers as its parameters.

| Block | Bench and figure | Samples | Spread | Target |
|---|---|---|---|---|
| sacmp (coarse) | cmp_offset, offset_n_mv | 30 | sigma 3.64 mV, extremes -7.75 and 7.25 mV | sigma at most 5 mV |
| sacmp_p (fine) | cmp_offset, offset_p_mv | 30 | sigma 4.12 mV, extremes -10.25 and 9.75 mV | sigma at most 5 mV |
| dynamp | amp_gain, offset_mv | 10 | sigma 2.64 mV, extremes -1.86 and 5.80 mV | sigma at most 5 mV |
| dynamp | amp_gain, gain | 10 | sigma/mean 0.56 % (5.331 to 5.431) | |
| dynamp | amp_gain, compression | 10 | 0.976 to 1.026 | within 3 % |
| cdac6 | cdac_weights, weight6_err_max | 30 | largest control error 0.006 to 0.024 unit | under 0.0625 unit (half an output LSB) |
| cdac7 | cdac_weights, weight7_err_max | 30 | largest control error 0.008 to 0.059 fine unit | |

cmp_offset ramps the held difference from -25 to +25 mV in 0.5 mV steps, one step a strobe at the bit-clock timing, and takes the trip point midway between the last low and the first high decision, so every offset is quantised to 0.5 mV. A comparator that changes its decision more than once fails the run.

cdac_weights holds each top plate with a source (0.88 V coarse, 0.64 V fine) and moves one control at a time from vrefn to vrefp. The charge returned over 20 ns is that control's capacitance times vrefp - vrefn. The unit is the switched total over 64 (coarse) or 126 (fine), and a control's error is its capacitance over the unit less its nominal count. Without mismatch the unit is 16.04 fF coarse and 3.98 fF fine, the whole plate (switches and the fine array's attenuation capacitance included) is 1025 fF and 1093 fF, and the largest error is 0.005 and 0.014 unit, from the switches' own capacitance.

The amplifier's compression moves with its offset. The sample with the largest offset (5.8 mV) gave 0.976, still inside the 3 % of the project row amp_compression but with little room. On the schematic with the 1.5 µm detector NMOS the same bench gave an offset sigma of 3.51 mV and compression from 0.982 to 1.017, over 10 other draws. The comparator offsets add to the coarse residue that the fine span must hold, and the plan's span line assumes 15 mV for each 3 sigma: the measured 3 sigma is 10.9 mV coarse, 12.4 mV fine and 7.9 mV in the amplifier.
