# dynamp: integrating residue amplifier

## Operation

The amplifier is an NMOS pair (`nfet_01v8_lvt` 16/0.5) whose drains, outp and outn, are reset to vrefa by two PMOS switches while rst is high. With en high, a tail device discharges both drains, and the differential current integrates onto the fine array that the select switches connect. The common-mode detector turns the tail off when the held common mode has fallen far enough. The output difference is then (gm/ID)·ΔVcm times the input difference, as in the shared dynamic amplifier of "A 0.5-to-1 V 9-bit 15-to-90 MS/s Digitally Interpolated Pipelined-SAR ADC Using Dynamic Amplifier" (Section II.B). The same pair serves both evaluations, so both fine codes carry the same gain.

Everything that sets ΔVcm runs from vrefa: the reset level, the detector, its latch and the tail gate drive (the NOR output is high at vrefa, not vdd). en and rst are vdd signals; en enters the vrefa domain through an inverter supplied from vrefa, which is safe because en high (1.62 V or more) keeps that inverter's PMOS off.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | held coarse top plates, common mode about 0.88 V |
| oap, oan | out | fine array a top plates |
| obp, obn | out | fine array b top plates |
| en | in | integration, tail enabled until the detector trips |
| rst | in | outp, outn (and the selected array) reset to vrefa |
| sela, selb | in | transmission gates to array a or array b |
| vrefa | supply | 1.45 V, reset level and detector supply |
| vdd, vss | supply | 1.62 to 1.98 V |

## Detector

The detector has one half on each fine array. Each half is two inverters (`pfet_01v8_lvt` 6/0.35 over `nfet_01v8_lvt` 1/0.35; the NMOS was 2 µm wide in the first cut) on the array's two top plates with their outputs tied to det, so det moves with the sum of the two plates and the trip follows the common mode. A header PMOS gated by the select signal and a footer NMOS gated by it enable only the half on the connected array. A shared footer gated by the tail gate cuts the detector's current once the tail is off, and a small PMOS pair then latches det high until en falls, so the tail cannot creep back on while the common mode sits near the trip point. det is cleared while en is low.

Two buffers and a NOR (det2, enb) drive the tail gate. The select gates (`nfet_01v8_lvt` 20/0.35 with `pfet_01v8_lvt` 40/0.35) and the reset switches (`pfet_01v8_lvt` 20/0.35) are lvt because regular devices stop conducting near 0.9 V at ss_cold and 1.62 V. The reset path is three inverters long, so at the cycle where sela falls and rst rises together the array switch is open before reset starts.

Note that the detector PMOS bodies are tied to vrefa, so they need an n-well of their own in the layout.

## Results

The figures below are the first cut's, from the schematic with a 2 µm detector NMOS. That NMOS was narrowed twice to hold the gain at most 7.3 at ss, -40 °C and 1.98 V, the crossing where it is highest: to 1.5 µm, which gave 7.15 on the schematic, and to 1 µm once the drawn amplifier's extraction gave 7.44. The drawn amplifier's figures are in `dynamp-layout.md`.


Schematic, each output loaded by a `cdac7` held idle, ±20 mV held on 1.1 pF MIM capacitors, bench `amp_gain`. The two crossings were run once with `--at vdd`.

| Corner | Gain | t_int (ns) | Held common mode (V) |
|---|---|---|---|
| tt, 1.8 V, 27 °C | 5.61 | 3.94 | 0.637 |
| ss_cold, 1.62 V, −40 °C | 7.01 | 5.18 | 0.601 |
| ff_hot, 1.98 V, 85 °C | 4.84 | 3.08 | 0.660 |
| ss, 1.98 V, −40 °C | 7.30 | 5.43 | 0.589 |
| ff, 1.62 V, 85 °C | 4.93 | 3.07 | 0.709 |

Linearity was checked by changing the bench's residue. The gain at ±30 mV is within 0.5 % of the gain at ±5 mV at all three corners:

| Corner | Gain at ±5 mV | Gain at ±30 mV |
|---|---|---|
| tt | 5.592 | 5.617 |
| ss_cold | 7.005 | 7.019 |
| ff_hot | 4.845 | 4.838 |

Twenty mismatch samples at tt (kit mismatch models, seeds 1 to 20, run outside the registered bench) gave an input-referred offset sigma of 3.4 mV and a gain sigma of 0.022.

From vrefa, an evaluation draws 2.5 pC at tt when the array starts from 0.64 V. The reset accounts for 2.3 pC of it, and the detector and tail drive take 0.19 pC while en is high, which is 5.6 µW at two evaluations a sample and 10 MS/s. The whole amplifier then takes about 72 µW from vrefa. One bench run takes 17 to 28 s of CPU time.

The passives crossing (transistors at one extreme, MIM at the other) has not been run. Neither has a mismatch run at ss_cold or ff_hot.
