# bootsw: kick on the source at turn-off

## Symptom

With a DC input of 0.9 V through 50 Ω, the main path holds 0.8746 V on the top plate at tt, and the calibration copy fed from an ideal 0.9 V holds 0.8804 V. The two paths are identical, yet their pedestals differ by 5.8 mV. With 50 Ω in series with vcm as well, both hold 0.874579 V.

## Cause

When the gate discharge starts, MC (gate on the switch gate) and MT are still on, so part of the boost capacitor's top-plate charge leaves before MS opens. The capacitor pulls its bottom plate down with it, and MB, still on, takes that charge from the source. At 1.4 V input the cell's input dips by about 30 mV for a few hundred picoseconds right at the sampling edge (boot_startup at tt, 1435.9 ns). Part of the dip is held, and its size depends on the source impedance, so the pedestal does too.

The held error is nearly linear in the input. boot_track at tt leaves 25 µV rms after the sine fit, with THD near −75 dB.

## Fix

Not fixed in this cut. Until it is, the calibration path only leaves the main path's pedestal when vcm is driven through the same impedance as the input (50 Ω at the cell). The proper fix is to keep the capacitor's top plate isolated until MS has opened. We tried two ways, and both need more work:

| Change | Result |
|---|---|
| MH, an NMOS from the gate to the capacitor bottom with its gate on MT's gate node, so the gate falls to the input and not to ground | MK and MG could no longer flip MT's gate at turn-off, and MT kept discharging the capacitor |
| MC split into two PMOS in series, the upper one held off by a delayed copy of the enable until the bottom plate is reset | correct in hold, but with MH it lost the start-up race at 1.4 V input and the switch never boosted |

## Measured again with the discharge driver

After the discharge device got its own source driver, the dip on the cell's input at the sampling
edge was measured again on boot_startup's deck (schematic, the input's level just before the edge
less its lowest point in the next 2.7 ns, 50 Ω source):

| Corner | 1.4 V input | 0.9 V input |
|---|---|---|
| tt | 17.3 mV | 13.7 mV |
| ss_cold | 10.0 mV | 9.2 mV |
| ff_hot | 29.6 mV | 24.3 mV |

The kick is smaller at tt than the 30 mV first seen but still there, and largest at ff_hot. The
calibration copy sees the same kick through vcm's own 50 Ω, so the plate common mode moves by
only -0.8 to -2.1 mV between calibration and conversion (plate_cm_shift in adc_steps).
