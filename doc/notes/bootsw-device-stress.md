# bootsw: voltages above vdd on the discharge device

The 1.98 V rule of the specification holds for the gate oxide and for drain to source. boot_startup checks it as `max_device_v`, the largest |Vgs|, |Vgd|, |Vgb| and |Vds| of every transistor of the cell over the whole run, from the supply ramp on. Its log lists each device's four figures and names the worst device and pair. The row `boot_device_voltage` holds the figure to 1.98 V at every corner, and `boot_device_voltage_supply` holds it at ss, -40 °C and 1.98 V.

Junctions to the substrate are not part of the figure. The drain of a discharge device with its bulk at vss carries the boosted gate (up to 3.3 V at ff_hot), which is far below the breakdown of an n+ to p-substrate junction, so it is allowed.

## Symptom

Before the change below, boot_startup gave these peaks (schematic, `signoff sim` at each corner):

| Device | Pair | tt (V) | ss_cold (V) | ff_hot (V) | When |
|---|---|---|---|---|---|
| MD | drain to source | 2.26 | 2.23 | 2.24 | tens of picoseconds after the enable falls |
| MDP (reset delay) | drain to source | 2.04 | 1.97 | 2.22 | enmd kicked 0.3 V below vss as the enable falls |
| MR | gate to source | 1.98 | 1.74 | 2.15 | enmd pushed 0.2 V above vdd at the start of track |

## Cause

MD is the cascode (gate at vdd) that discharges the switch gate. Its source was the enable, which the 3 µm inverter pulls to ground much faster than MD can empty the gate node, so nearly the whole boosted gate stood across MD for a moment. A slower source alone does not cure it. MD starts to conduct only once its source is a threshold below vdd, so its drain-source voltage is at least vin + Vth - 0.04 vdd, and with the bulk at vss the threshold carries the body effect of a source near 1 V. With a separate 0.42 µm by 1 µm pull-down, MD still reached 2.07 V at tt and 2.19 V at ss_cold, and the sample error rose to 679 µV at ss_cold.

The reset delay was an inverter of 0.5 µm long devices. The channel charge of the device that was on coupled each enable edge into enmd, 0.3 V past the rail.

## Fix

| Change | Reason |
|---|---|
| MD's source on dsm, driven by an inverter of its own (MFP, MFN) with a 1 µm pull-down | the gate falls with MD's source, so MD never carries the full boost |
| MD as nfet_01v8_lvt, 12 µm, in an isolated p-well on dsm | no body effect and a low threshold bring that floor to about 1.9 V |
| MN keeps the fast enable | MT is still turned off at the sampling edge |
| reset delay from short devices (MDN, MDP), each in series with an always-on 0.42 µm by 1 µm device (MRN, MRP) | the switching devices couple little into enmd, and the always-on devices set both delays |

MRN also holds MR on through the start of track. Without it the cap bottom fell to -0.18 V while the gate charge was shared with the capacitor, and MN saw 1.99 V gate to source at ff with high passives (1.8 V, 27 °C).

The well of MD is forward-biased from dsm into the gate for a moment at the start of track, while the gate is still low. That only precharges the gate, which MD's channel does as well, and the switch boosts normally.

Results after the change (schematic, `signoff sim signoff/schedinterp.toml BENCH --corner C`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| first_track_ratio | 1.000 | 1.000 | 1.000 |
| MD drain to source (V) | 1.85 | 1.93 | 1.73 |
| max_device_v (V) | 1.933 | 1.929 | 2.139 |
| worst pair | MN gate to source | MD drain to source | MRP gate to drain |
| sample_error_uv (boot_track) | 27.8 | 144.4 | 64.3 |

The sample error at ss_cold was 32 µV before the change. It moves by a factor of two with the reset timing (MRN 0.5 µm long gave 127 µV at ss_cold and 252 µV at ff_hot), so the reset delay should not be changed without boot_track at all three corners.

## Open

When the supply is 1.98 V, as at ff_hot and at the ss, -40 °C, 1.98 V crossing, any node that rings past a rail puts a device above the limit. Every logic node of the cell does, by 20 to 160 mV, for a few tens of picoseconds after a clock edge. The largest are rdm above vdd when MDP turns off (MRP gate to drain, 2.14 V at ff_hot) and the cap bottom below vss at the start of track (MN gate to source, 2.14 V at the crossing). Even the idle calibration copy reaches 2.07 V, through feedthrough of the bench's sampling clock, which itself rings about 75 mV past vdd. Both rows stay missed at 1.98 V until these edges are tamed.

A look at every device's figures in that ff_hot run shows how far this reaches. After MRP (2.139 V) and MRN (2.111 V), which see the kick on the nodes between the reset delay's devices, come ordinary inverters: MEP, MFP, MPA and MPB of the enable path reach 2.06 to 2.065 V, each on an output that overshoots a rail by Miller feedthrough from a fast input edge. A rearranged reset delay could take the first two down to that level, but no gate of this cell, nor any other gate of the core, stays within 1.98 V at a 1.98 V supply while its input edges are this fast. We have not found a change that meets the row without slowing the sampling edge, so it stays listed with its figure.
