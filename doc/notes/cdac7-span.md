# cdac7: a split-switched array alone spans 2.2 V, not 1 Vpp

## Symptom

Seven decisions over a 1 Vpp differential span need a first step of 0.25 V. A split
array of 126 units with nothing else on its top plate moves the difference by
64/128 x 1.1 V = 0.55 V on its first decision, so its span is 2.2 Vpp and the fine LSB
17 mV rather than 7.8 mV.

## Cause

The plan gave the fine array 4 fF units and a top-plate load of about 0.56 pF, which is the
switched units alone. With split switching from vrefp and vrefn the step per unit is fixed by
vrefp - vrefn = 1.1 V over the total top-plate capacitance.

## Fix

Each side of cdac7 carries 148 units of attenuation (four 148 fF MIM capacitors to vss), so the
top plate holds about 282 units, 1.13 pF with the switches and wiring. The first step is then
about 0.25 V. The exact span does not matter for the interpolation, which cancels the fine
LSB together with the amplifier gain, but it must hold A x (1 LSB1 + offsets) with margin.
The larger load raises the amplifier's reset charge from vrefa (about 2.5 pC an evaluation at
tt) and lowers the fine array's kT/C noise.
