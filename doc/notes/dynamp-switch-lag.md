# dynamp: gain followed vdd through the select switches

## Symptom

With the detector on the amplifier's own outputs (outp, outn), the gain at ss and −40 °C was 6.4 at 1.62 V and 7.4 at 1.98 V, although nothing in the detector or the tail drive runs from vdd.

## Cause

The integration current (about 250 µA a side) flows from the fine array through the select gate, so outp and outn run below the array by I·R. The detector stopped the tail when the outputs, not the array, reached its trip point, and the array then settled higher by that lag. With regular devices at ss_cold and 1.62 V the gate has a dead band near 0.9 V (tens of kΩ), and even with lvt gates the lag at the trip point was 73 mV at 1.62 V against 25 mV at 1.98 V. The gate resistance follows vdd, so ΔVcm and the gain did too.

## Fix

The detector now senses the array side. It has one half on each array (oap, oan and obp, obn), enabled by the select signal through a header and a footer, so its trip does not depend on the switch resistance. outp and outn settle onto the array within about 0.3 ns after the tail stops. With this change the same crossing gives 7.01 at 1.62 V and 7.30 at 1.98 V. Part of what is left comes from the bench, because the hold capacitors' track switch injects more charge at 1.98 V and leaves the held common mode 10 mV lower (0.863 V against 0.873 V), which raises gm/ID.
