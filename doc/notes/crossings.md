# Crossings

CI judges every block at the three corners of the specification, where process, supply, temperature and passives move together. Before those corners count as closed, the shortest bench of each block runs once, outside CI, at the four crossings below. `make crossings` runs `crossings/crossings.toml`, two simulations at a time, with the same limits as `signoff/schedinterp.toml`. The last run (`make crossings JOBS=2`, with the bit latch bench) took 7 minutes of wall time and 789 s of CPU time by `/usr/bin/time` (user and system time of make and every simulation), 420 s for its spec group by signoff's own report, while other simulations ran on the machine.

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
| bitlatch (with sacmp_p for its rail) | bitlatch |

## Results

Every figure is from the schematic with estimated wire loads, from the last run of `make crossings`, except the amplifier's, which comes from the extracted amplifier loaded by the cdac7 schematic. That run had the faster rail reset of sacmp_p (`rail-reset-race.md`), the bit latch with its rd buffer, the coarse comparator without its output stage (its rail NMOS still 1 µm), and nrd and nrs at 0 on every schematic.

| Row | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| amp_gain | 4 to 8 | 7.318 | 4.549 | 6.532 | 4.685 |
| amp_gain_max | at most 7.3 | 7.318, missed | 4.549 | 6.532 | 4.685 |
| amp_compression | 0.97 to 1.03 | 0.991 | 1.006 | 0.996 | 1.006 |
| boot_startup (first_track_ratio) | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 |
| boot_device_voltage (V) | at most 1.98 | 2.142, missed | 1.742 | 1.910 | 1.938 |
| sampler_error (µV) | at most 300 | 144.0 | 46.8 | 50.9 | 21.8 |
| cmp_decision_coarse (ns) | at most 1.5 | 0.312 | 0.255 | 0.330 | 0.243 |
| cmp_decision_fine (ns) | at most 1.5 | 0.502 | 0.575 | 0.622 | 0.473 |
| cmp_wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| bitlatch_delay (ns) | at most 0.4 | 0.199 | 0.236 | 0.268 | 0.181 |
| bitlatch_false_sets, _missed_sets, _clear_failures | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| rail_off_ns of the bit latch bench's sacmp_p, no row (ns) | | 0.433 | 0.461 | 0.514 | 0.397 |

The coarse decision is now read from the rail that sets the bit latches, since sacmp has no output stage, so it is shorter than the figures of the runs before.

Two rows miss at ss, -40 °C and 1.98 V. The bootsw device voltage is the known case, kept as the project row `boot_device_voltage_supply` (ss_cold at vdd = 1.98 V), and its cause is in `bootsw-device-stress.md`. It is the ringing of the cell's logic past the rails when the supply itself is at the 1.98 V limit, and it misses at ff_hot in CI by the same amount.

The amplifier gain at that crossing rose from 7.274 to 7.318, past the 7.3 ceiling. The only change to its bench was nrd = nrs = 0 in cdac7: the same deck with the cdac7 schematic of the previous commit gave 7.274 again and with the edited one 7.318, side by side. The edit saved no measurable run time, so cdac7 keeps its drain and source resistances and the gain at this crossing is 7.274, as in the project row `amp_gain_max_supply`. The schematic with the earlier 1.5 µm detector NMOS gave 7.149, 4.706, 6.453 and 4.830, and the drawn amplifier's wiring had raised the highest gain to 7.44 before the narrower detector NMOS brought it back (`dynamp-layout.md`).

The bit latch bench now holds the race of a resetting rail against the next pointer, with ff_hot's rail and pointer times at every crossing. In this run the pointer reached half the supply 0.85 ns after the edge, and the race was met at all four crossings, with 0.43 ns between the rail passing 0.3 V and the pointer passing 0.4 V. The pointer now comes at 0.70 ns (rail-reset-race.md), which leaves 0.275 ns at ff_hot; the crossings were not run again with it. The bench's own sacmp_p is slowest to reset at ss_passives_low (0.514 ns through 0.3 V) and at the 1.62 V crossing (0.461 ns), both below the 0.52 ns that the race allows at ff_hot.

## Misses of the first run and their fixes

| Row | Corner | First run | Cause | Fix | Note |
|---|---|---|---|---|---|
| cmp_decision_fine | ss_passives_low | 6.90 ns | the bench left sacmp_p's latch metastable at the operating point, so the first strobe settled it and the delay was measured one strobe late | the bench starts both latches from a decision | `sacmp-decision-start.md` |
| boot_device_voltage | ff_passives_high | 1.992 V | the cap bottom of bootsw fell to -0.18 V at the start of track once the reset delay was made of short devices | MRN keeps the reset on through the start of track | `bootsw-device-stress.md` |
| boot_device_voltage | ss_cold_1v98 | 2.168 V | rail ringing at a 1.98 V supply | reduced to 2.139 V, still open | `bootsw-device-stress.md` |

The passive crossings cannot be rows of `signoff/schedinterp.toml`, whose rows can move only supply, temperature and parameters within a corner. The sacmp_p fix lives in the bench that CI runs at every corner.
