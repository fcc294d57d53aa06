# Crossings

CI judges every block at the three corners of the specification, where process, supply, temperature and passives move together. Before those corners count as closed, the shortest bench of each block runs once, outside CI, at the four crossings below. `make crossings` runs `crossings/crossings.toml`, two simulations at a time, with the same limits as `signoff/schedinterp.toml`. Its spec group took 147 s by signoff's own report, with two simulations at once on this 8-core machine while other simulations ran.

| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 | -40 | high |
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ss_passives_low | ss | 1.8 | 27 | low |
| ff_passives_high | ff | 1.8 | 27 | high |

| Block | Bench |
|---|---|
| dynamp, cdac7 | amp_gain |
| bootsw, cdac6 | boot_startup, boot_track |
| sacmp, sacmp_p | sacmp_decision |

## Results

Every figure is from the schematic with estimated wire loads, from the second run of `make crossings` (after the fixes below), except the amplifier's. Its three rows come from `signoff sim crossings/crossings.toml amp_gain` on the extracted amplifier with the detector NMOS at 1 µm, loaded by the cdac7 schematic.

| Row | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| amp_gain | 4 to 8 | 7.274 | 4.528 | 6.507 | 4.647 |
| amp_gain_max | at most 7.3 | 7.274 | 4.528 | 6.507 | 4.647 |
| amp_compression | 0.97 to 1.03 | 0.990 | 1.005 | 0.996 | 1.006 |
| boot_startup (first_track_ratio) | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 |
| boot_device_voltage (V) | at most 1.98 | 2.139, missed | 1.743 | 1.918 | 1.942 |
| sampler_error (µV) | at most 300 | 173.9 | 43.5 | 37.8 | 95.5 |
| cmp_decision_coarse (ns) | at most 1.5 | 0.515 | 0.425 | 0.514 | 0.419 |
| cmp_decision_fine (ns) | at most 1.5 | 0.542 | 0.621 | 0.658 | 0.521 |
| cmp_wrong_decisions | 0 | 0 | 0 | 0 | 0 |

Every row is met except the bootsw device voltage at ss, -40 °C and 1.98 V. That case is kept as the project row `boot_device_voltage_supply` (ss_cold at vdd = 1.98 V), and the cause is in `bootsw-device-stress.md`. It is the ringing of the cell's logic past the rails when the supply itself is at the 1.98 V limit, and it misses at ff_hot in CI by the same amount.

The amplifier meets every row at the crossings. Its highest gain, 7.274 at ss, -40 °C and 1.98 V, leaves 0.026 below the 7.3 ceiling, which the project row `amp_gain_max_supply` holds in CI. The schematic with the earlier 1.5 µm detector NMOS gave 7.149, 4.706, 6.453 and 4.830. The drawn amplifier's wiring raised the highest gain to 7.44, and the narrower detector NMOS brought it back (`dynamp-layout.md`).

## Misses of the first run and their fixes

| Row | Corner | First run | Cause | Fix | Note |
|---|---|---|---|---|---|
| cmp_decision_fine | ss_passives_low | 6.90 ns | the bench left sacmp_p's latch metastable at the operating point, so the first strobe settled it and the delay was measured one strobe late | the bench starts both latches from a decision | `sacmp-decision-start.md` |
| boot_device_voltage | ff_passives_high | 1.992 V | the cap bottom of bootsw fell to -0.18 V at the start of track once the reset delay was made of short devices | MRN keeps the reset on through the start of track | `bootsw-device-stress.md` |
| boot_device_voltage | ss_cold_1v98 | 2.168 V | rail ringing at a 1.98 V supply | reduced to 2.139 V, still open | `bootsw-device-stress.md` |

The passive crossings cannot be rows of `signoff/schedinterp.toml`, whose rows can move only supply, temperature and parameters within a corner. The sacmp_p fix lives in the bench that CI runs at every corner.
