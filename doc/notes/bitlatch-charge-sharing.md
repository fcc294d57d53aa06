# bitlatch: a set through charge sharing while the pointer was low

## Symptom

adc_steps at ff_hot (first cut of the bit latch, controller under d_cosim, schematic) gave codes 130 and 228 for the inputs -0.52 V and -0.14 V, about 8 LSB above the tt run, while the other stepped codes agreed within 2 LSB. Both wrong samples had a coarse code ending in binary 1: the LSB was decided up. A rerun to 1420 ns with the coarse latch outputs saved showed c_lsb_n falling 0.2 ns after dn rose for the MSB of sample 13, with c_ptr0 low. The coarse LSB's down latch had set itself during the MSB decision. Its partner was then held off, so the LSB's up decision four cycles later did not move the array, and the LSB unit went the wrong way.

The bitlatch bench did not see it: its idle latches had never had their pointer high, so their stacks were never discharged.

## Cause

The first cut had the pointer transistor at the bottom of the set stack and the own rail at the top, next to x. Each pointer pulse discharges the stack's inner nodes through the pointer transistor, and they stay low once it turns off. The next time the own rail rises with the pointer low, the own-rail transistor connects x (about 7 fF) to those nodes (about 7 fF together), and x drops to about half the supply. The q driver's PMOS is 3 um with a 0.42 um NMOS, so it switches high, and the keeper's NMOS then holds x low. A scratch deck with one latch (pointer pulse, then the own rail rising with the pointer low) set the latch at tt and ff_hot with q unloaded, as the coarse LSB latches' q was in adc_core. With 12 fF on q it still glitched q to 0.62 V at ff_hot.

## Fix

The pointer transistor is now at the top of the stack, next to x, and the partner's inhibit at the bottom. With the pointer low, x is cut off from the rest of the stack whatever the rails and the force do. The same scratch deck at tt, ss_cold and ff_hot:

| Case, unloaded q | x lowest (V) | q highest (V) |
|---|---|---|
| own rail rises, pointer low | 1.80 / 1.62 / 1.98 | 0.00 |
| pointer rises | 1.63 / 1.46 / 1.82 | 0.005 at most |
| both rails rise, pointer high | 1.33 / 1.22 / 1.45 | 0.06 at most |
| own rail rises after the partner has set | | 0.06 at most |

The set delay rose by 15 to 20 ps. The coarse LSB latches' q outputs now carry the same 10 fF as their qb, so the two outputs stay alike. The bitlatch bench pulses every pointer once during its first clear, so that its no-set cases meet discharged stacks; with the first cut it gave false_sets = 2 at ff_hot, and with the fix 0 at every corner.
