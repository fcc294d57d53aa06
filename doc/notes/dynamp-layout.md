# dynamp layout

The amplifier is drawn by `layout/dynamp.tcl`, a Magic script that places the kit's device generators (`magic::gencell_makecell sky130::...`, no guard rings, full metal) and draws the wires with plain boxes. `make layout` writes `build/gds/dynamp.gds` and `make layout-png` draws `doc/dynamp_layout.png` from it. The cell is 42.8 µm wide and 70.6 µm tall, 3020 µm² (`dynamp.area_um2`).

![dynamp layout](../dynamp_layout.png)

## Floorplan

The devices sit in seven rows, with a routing channel between each pair of rows. Every source, drain and gate drops a short metal1 stub into the channel on its side and lands on its net's metal2 track there. A net used in more than one channel is joined by a metal3 riser. Nets whose tracks do not overlap share one track, and the detector's det track has an empty track beside it.

| Row | Devices | Well |
|---|---|---|
| 1 | reset switches M4/M5, array PMOS M7/M9 (a) and M11/M13 (b), rst chain and select inverters (PMOS) | n-well at vdd |
| 2 | array NMOS M6/M8 (a) and M10/M12 (b), rst chain and select inverters (NMOS) | substrate |
| 3 | input pair with dummies, tail M3 in two halves | substrate |
| 4 | detector NMOS M16/M18 (a) and M22/M24 (b), footers M19, M25, M26, det pull-down M27 | substrate |
| 5 | detector PMOS M15/M17 (a) and M21/M23 (b), headers M14, M20, latch M29 | n-well at vrefa |
| 6 | buffer, latch and NOR PMOS M28, M30, M32, M34, M36, M37 | n-well at vrefa (shared with row 5) |
| 7 | buffer and NOR NMOS M31, M33, M35, M38, M39 | substrate |

The cell is mirrored about its vertical centre line: outp and its switches are on the left, outn on the right. M4 and M5, M6 and M8, M7 and M9, M10 and M12, M11 and M13, the two tail halves, and detector half a (left) and half b (right) are mirror images. The vdd n-well of row 1 and the vrefa n-well of rows 5 and 6 are separate, more than 10 µm apart. Every n-well has an n-tap strip to its supply and every NMOS row has a substrate tap strip to vss.

## Input pair

The pair is one diffusion of eight 4 µm fingers at L = 0.5 µm, ordered A A B B B B A A, where A is M1 (gate inp, drain outn) and B is M2 (gate inn, drain outp). Neighbouring fingers share their tail column, so both devices have their centroid on the centre line and see the same diffusion edges. Each side is 16 µm in total after the comparison merges the fingers. A dummy finger of the same size stands 0.4 µm beyond each end, on its own diffusion with drain, source and gate all at vss, so the comparison drops it as a shorted device. The tail M3 (18/0.35) is drawn as two mirrored halves of 9 µm, one beside each end of the pair.

## Extracted results

`signoff sim signoff/dynamp.toml amp_gain --corner X`, extracted amplifier (capacitance only), each output loaded by a `cdac7` schematic, with the detector NMOS at 1 µm. The crossings were run with `--at vdd=1.98` at ss_cold and `--at vdd=1.62` at ff_hot.

| Corner | Gain | Compression | t_int (ns) | Offset (mV) | Held common mode (V) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 5.39 | 1.012 | 4.03 | 0.52 | 0.666 |
| ss_cold, 1.62 V, −40 °C | 6.99 | 0.993 | 5.48 | 0.17 | 0.593 |
| ff_hot, 1.98 V, 85 °C | 4.56 | 1.009 | 3.05 | -0.44 | |
| ss, −40 °C, 1.98 V | 7.27 | 0.990 | 5.70 | 0.19 | |
| ff, 85 °C, 1.62 V | 4.53 | 1.005 | 3.06 | -0.67 | 0.758 |

DRC (the kit's KLayout deck and Magic's full rules) is clean and LVS matches. The gain lies inside 4 to 8 everywhere and at most 7.3 at every corner and at both supply crossings, though with little room at either end: 0.4 % under 7.3 at ss and 1.98 V, and 4.53 against the plan's 4.5 at ff and 1.62 V. `signoff sim signoff/schedinterp.toml amp_gain --corner tt` simulates the extracted amplifier.

The gain rises with any capacitance on det, det1 and det2, because these nodes set the delay from the detector trip to the tail turning off, and the common mode keeps falling during that delay. Capacitance on the output nodes lowers it a little. The extracted wiring capacitance of the nets that matter is listed below (totals from `signoff extract signoff/dynamp.toml dynamp`).

| Net | Wiring (fF) |
|---|---|
| det | 14.0 |
| det1, det2 | 2.9, 2.6 |
| tailg | 17.1 |
| outp, outn | 44.0, 43.2 |
| oap, oan, obp, obn | 30.9, 30.7, 32.0, 29.4 |

About 6 fF of det is the detector's own drain columns (measured on a copy of the layout with no det wiring).

## Failures met

**Fingers five times too tall.** Symptom: the first GDS had 40 µm fingers in the array switches and DRC failed everywhere. Cause: the generators take `w` per finger, and the script passed the schematic's total width. Fix: the script passes W/nf.

**Dummies kept by LVS.** Symptom: 12 `nfet_01v8_lvt` in the layout against 11 in the schematic, with the tail net unmatched. Cause: the first dummies shared the pair's diffusion, with drain and source on tail and gate on vss, which the comparison keeps as a device. Fix: each dummy has its own diffusion with every terminal on vss.

**Half b footer net.** Symptom: LVS found foota with one device too many and footb unmatched. Cause: M22's columns were copied from half a unchanged. Fix: M22 drains to footb.

**Via spacing at the tail gate.** Symptom: `via.2` and `m1.2` at the right tail half. Cause: the M3 gate stub and the M39 drain stub, both on tailg, landed 0.275 µm apart. Fix: the tail gate stubs leave from the outer gate of each half.

**Gain too high after extraction.** Symptom: the first clean layout gave 6.14 at tt and 7.65 at ss_cold (schematic 5.61 and 7.01). Cause: det carried 28 fF of wiring and det1 and det2 11 fF each. The buffers sat in the 4 µm detector rows, so every inverter output crossed both rows and the channel between them on a riser. We found this by deleting the capacitors of chosen nets from the extracted netlist and rerunning the tt deck. Fix: the buffers, latch PMOS and NOR moved to rows 6 and 7, aligned on their gate side, with det1 and det2 strapped on metal1 beside their inverters. The detector halves were pulled in towards the centre and det got a quiet track. The tt gain came down to 5.64.

**Gain above 7.3 at ss_cold and 1.98 V.** Symptom: 7.44 extracted against the 7.3 ceiling, with the detector NMOS at 1.5 µm (the schematic gave 7.15). Cause: at this crossing the amplifier has almost no room for wiring. The `amp_gain` deck of that run, rerun by hand on an earlier extraction of this layout (7.47 as extracted), gave 7.18 with every extracted capacitor removed, 7.19 with only det's removed and 7.34 with only det1's and det2's removed. Fix: the detector NMOS narrowed from 1.5 to 1 µm in the schematic and the layout, which raises the trip point and takes the gain to 7.27 there. It lowers the gain at ff and 85 °C more (4.82 to 4.56), so the window is now 4.53 to 7.27 and a faster detector path is the next step if either end moves.
