# bootsw: voltages above vdd on the discharge device

## Symptom

boot_startup prints max_device_v = 3.14 V at tt, 2.97 V at ss_cold and 3.30 V at ff_hot, against a target of 1.98 V. At tt the worst pairs are:

| Device | Terminals | Peak (V) | When |
|---|---|---|---|
| MD | drain (switch gate) to bulk (vss) | 3.14 | all of track, vin + boosted drive |
| MD | drain to source (enable) | 2.28 | for tens of picoseconds after the enable falls |
| MR | drain (cap bottom) to gate | 1.93 | at turn-off |
| MN | drain to bulk (vss) | 1.91 | at turn-off |

Every gate oxide of MS, MB and MK sees at most vdd, because their p-well follows the input through the capacitor's bottom plate while tracking and sits at vss in hold.

## Cause

MD is the cascode (gate at vdd) that discharges the switch gate into the enable. Its drain is the boosted gate, so with its bulk at vss the drain junction carries the whole boosted voltage. At turn-off the enable inverter pulls MD's source to ground faster than MD can empty the gate node, so the drain-source voltage briefly exceeds vdd.

## Fixes tried

| MD bulk on | Result |
|---|---|
| capacitor bottom | the source junction forward-biases when the enable falls while the bottom plate is still at the input, and pulls the input through MB (sample error 64 µV, max 2.17 V) |
| its own source | the well diode clamps the enable at one diode drop above the discharged gate, so the switch never boosts |
| vss (kept) | junction reverse-biased at up to 3.3 V, well below junction breakdown but above the 1.98 V rule |

A weaker enable pull-down (1 µm) with MD at 8 µm brought the drain-source peak to 2.11 V but raised the sample error to 95 µV, so the 3 µm driver was kept. Driving MD's source from an inverter of its own with a weak pull-down is the next step for the drain-source peak. The drain junction needs MD in an isolated p-well that follows the capacitor bottom without forward-biasing at turn-off, which the turn-off sequence above does not yet allow.
