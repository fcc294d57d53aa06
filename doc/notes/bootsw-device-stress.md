# bootsw: voltages above vdd on the discharge device

The 1.98 V rule of the specification holds for the gate oxide and for drain to source. boot_startup checks it as `max_device_v`, the largest |Vgs|, |Vgd|, |Vgb| and |Vds| of every transistor of the cell over the whole run, from the supply ramp on, and prints each device's four figures and the worst pair in its log. The row `boot_device_voltage` holds it to 1.98 V at every corner.

Junctions to the substrate are not part of the figure. The drain of a discharge device with its bulk at vss carries the boosted gate (up to 3.3 V at ff_hot), which is well below the breakdown of an n+ to p-substrate junction, so it is allowed.

## Symptom

Before the change below, boot_startup gave these peaks (schematic, signoff sim at each corner):

| Device | Pair | tt (V) | ss_cold (V) | ff_hot (V) | When |
|---|---|---|---|---|---|
| MD | drain to source | 2.26 | 2.23 | 2.24 | tens of picoseconds after the enable falls |
| MDP (reset delay) | drain to source | 2.04 | 1.97 | 2.22 | enmd kicked 0.3 V below vss as the enable falls |
| MR | gate to source | 1.98 | 1.74 | 2.15 | enmd pushed 0.2 V above vdd at the start of track |

## Cause

MD is the cascode (gate at vdd) that discharges the switch gate. Its source was the enable, which the 3 µm inverter pulls to ground much faster than MD can empty the gate node, so the whole boosted gate briefly stood across MD. A slower source alone does not cure it. MD starts to conduct only once its source is a threshold below vdd, so its drain-source voltage is at least vin + Vth - 0.04 vdd, and with the bulk at vss the threshold carries the body effect of a source near 1 V. With a separate 0.42 µm by 1 µm pull-down, MD still reached 2.07 V at tt and 2.19 V at ss_cold, and the sample error rose to 679 µV at ss_cold.

The reset delay was an inverter of 0.5 µm long devices. When the enable fell, the channel charge of its on NMOS pushed enmd about 0.3 V below vss, and when it rose, that of the on PMOS pushed enmd above vdd.

## Fix

| Change | Reason |
|---|---|
| MD's source driven by an inverter of its own (MFP, MFN) on dsm, pull-down 1 µm | the gate falls with MD's source, so MD never carries the full boost |
| MD as nfet_01v8_lvt, 12 µm, in an isolated p-well on dsm | no body effect and a low threshold cut the floor above to about 1.9 V |
| MN keeps the fast enable | MT is still turned off at the sampling edge |
| reset delay from short devices (MDN, MDP) and an always-on PMOS (MRP, 0.42 µm by 1 µm) in series with MDP | the switching devices couple little into enmd, and MRP sets the delay |

The well of MD is forward-biased from dsm into the gate for a moment at the start of track, while the gate is still low. That only precharges the gate, which MD's channel does as well, and the switch boosts normally (first_track_ratio 1.000).

Results after the change (schematic, `signoff sim signoff/schedinterp.toml BENCH --corner C`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| first_track_ratio | 1.000 | 1.000 | 1.000 |
| MD drain to source (V) | 1.86 | 1.93 | 1.73 |
| max_device_v (V) | 1.959 | 1.930 | 2.157 |
| worst pair | MN gate to source | MD drain to source | MDP drain to source |
| sample_error_uv (boot_track) | 27.7 | 48.7 | 88.3 |

## Open

At ff_hot the supply is 1.98 V itself, so any node that rings past a rail puts a device above the limit. Every logic node of the cell does, by 20 to 180 mV, for a few tens of picoseconds after a clock edge. The largest is the reset delay (MDP, 2.157 V, rdm above vdd while enmd dips below vss). Even the idle calibration copy reaches 2.06 V, through feedthrough of the bench's sampling clock, which itself rings 0.05 to 0.1 V past the rails. The row fails at ff_hot until these edges are tamed.
