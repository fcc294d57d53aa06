# dynamp: detector too slow at ss_cold

## Symptom

With the detector built from `pfet_01v8` 2/0.5 and `nfet_01v8` 0.5/0.5, det took about 3 ns to rise at ss_cold, and the tail turned off with the output common mode near 0.49 V, 70 mV below the inverters' static trip of 0.56 V. The gain was 7.9.

## Cause

At −40 °C on the ss corner, the threshold voltages of the regular devices add up to nearly the 1.45 V of vrefa. Near the trip point both inverter devices are in weak inversion. A regular inverter of 2/0.15 over 0.42/0.3, for example, passes 0.6 µA at its trip point at ss_cold against 16 µA at tt, so det lagged the falling common mode by nanoseconds.

## Fix

The detector inverters are `pfet_01v8_lvt` 6/0.35 and `nfet_01v8_lvt` 2/0.35. One half of the detector passes 35 µA at its trip point at ss_cold (83 µA at tt), and only while the common mode crosses it, because the footer opens when the tail stops. Two buffers follow det, and det is latched high through the first buffer's output, so the stop is regenerative once det starts to rise. The tail turns off 5.2 ns after en at ss_cold and the stop is as sharp as at tt.
