# Rail reset against the next pointer

When clk_bit falls, each comparator resets and its rail (dp or dn) falls, while the controller raises the next bit's pointer. The next bit's up latch has its own rail on the gate of its lvt set device and its pointer on the device next to x. If both conduct at once, x is pulled down and the last decision is copied into the next bit. Code and array then agree, so nothing downstream flags it. The race is therefore held at the latch's own thresholds: every rail must be below the set device's threshold at least 0.15 ns before the earliest pointer reaches the pointer device's threshold, at ff_hot, where the controller's outputs come soonest.

## Thresholds

The thresholds were measured on single devices of the cell's sizes, drain at the supply, source and body at ground, as the gate voltage that passes 0.1 µA times W/L (`dc` sweep, schematic models at each corner).

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| set device, nfet_01v8_lvt 1/0.15 µm (V) | 0.50 | 0.63 | 0.36 |
| pointer device, nfet_01v8 1.5/0.15 µm (V) | 0.59 | 0.68 | 0.50 |

We state the race at 0.3 V for the rail and 0.4 V for the pointer, both below the ff_hot thresholds. At ff_hot the set device passes 0.21 µA with its gate at 0.3 V, and the pointer device 0.17 µA at 0.4 V, which moves x by well under a millivolt in 0.15 ns.

The earliest routed controller output at ff_100C_1v95 may reach half the supply 0.70 ns after clk_bit falls at the pin (the SDC's fall_hold; the routed controller gave 0.72 ns). A later bound of 0.85 ns cannot be routed within the ss_cold budget (doc/notes/ctrl-fall-hold.md). With the 100 ps edge of adc_steps' bridges the pointer passes 0.4 V at 0.67 ns, so every rail must be below 0.3 V by 0.52 ns.

## The change in sacmp_p

The rail reset used to run through four stages after the strobe fell: the strobe inverter (clkb), the drain resets pulling bp down, the buffer M11 lifting ep, and the rail inverter's 1 µm NMOS. ep and en are now NAND gates of bp (bn) and clk. M31 and M32 lift ep and en as soon as clk falls, without waiting for bp, and the feet M33 and M34 let M12 and M14 pull down only while clk is high, so the new PMOS devices never fight them. The rail NMOS M26 and M28 went from 1 to 2 µm. The input pair, the latch and the loads on bp and bn are unchanged, and nrd and nrs are 0 on every device.

Rail fall after clk_bit falls at the pin, in a deck of sacmp_p clocked through the core's clock buffer and strobe gate as in adc_core, with twelve bit latches and 25 fF on each rail (schematic, before and after the change):

| Corner | before: half the supply (ns) | before: 0.3 V (ns) | after: half the supply (ns) | after: 0.3 V (ns) |
|---|---|---|---|---|
| ff_hot | 0.658 | 0.728 | 0.360 | 0.392 |
| tt | 0.791 | 0.866 | 0.444 | 0.478 |
| ss_cold | 1.060 | 1.143 | 0.626 | 0.664 |

The last CI run's adc_steps waveforms at ff_hot gave 0.67 and 0.76 ns for the same crossings before the change, about 0.03 ns later than this deck. With the change the fine rails are below 0.3 V about 0.13 ns before the 0.52 ns bound. The extra clock load (two 1 µm PMOS and two 2 µm NMOS gates) delays the strobe by 0.01 ns.

The comparator's other figures after the change, from `signoff sim signoff/schedinterp.toml sacmp_decision --corner CORNER` (schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fine decision for 0.5 mV (ns), before | 0.59 | 0.97 | 0.47 |
| fine decision for 0.5 mV (ns), after | 0.536 | 0.886 | 0.426 |
| wrong decisions, after | 0 | 0 | 0 |

The offset from `bench/cmp_offset.sp` at tt with mismatch seeds 1, 2 and 3 went from 1.25, -9.75 and 4.75 mV to 1.25, -9.25 and 4.25 mV, within the deck's 0.5 mV step. The noise bench was not rerun. It holds the pair's drains during integration with the latch cut off, so the devices changed here do not reach it.

## The race in the bit latch's bench

adc_steps at ff_hot carries at least 1.0 ns of controller delay, so it never puts a pointer beside a falling rail. `bench/bitlatch.sp` now runs the race itself on a second pair of rails. Bit 5 decides up, clk_bit falls at the pin at 20 ns, the rail falls through the points of the ff_hot deck above, and bit 4's pointer rises through half the supply at 20.70 ns. Bit 4's latches must stay clear (`false_sets`) and bit 5's up latch must have set (`missed_sets`). The same times are used at every corner. The bench also clocks a sacmp_p with its real rail load through the core's clock path and prints its rail fall (`rail_half_ns`, `rail_off_ns`).

The table below is from runs with the pointer at 20.85 ns, before the bound moved to 0.70 ns. With the pointer at 20.70 ns, the run at ff_hot gave no false, missed or failed clear, 0.275 ns between the rail passing 0.3 V and the pointer passing 0.4 V, and the same lowest x (1.39 V).

| Figure (`signoff sim signoff/schedinterp.toml bitlatch`, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| false_sets, missed_sets, clear_failures | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| delay_ns | 0.220 | 0.316 | 0.167 |
| rail below 0.3 V before the pointer passes 0.4 V (ns) | 0.43 | 0.43 | 0.43 |
| lowest x of bit 4's up latch (V) | 1.17 | 0.98 | 1.39 |
| rail_half_ns, rail_off_ns of the bench's sacmp_p | 0.411, 0.445 | 0.581, 0.620 | 0.333, 0.365 |

x dips at every corner because the pointer shares x's charge with the discharged stack, not because of the race. With the rail of the old sacmp_p (0.728 ns at 0.3 V) the same case stays clear with the pointer at 0.74 ns and sets bit 4's latch with the pointer at 0.55 ns, so the case does catch a rail that is still up.

The race case and the comparator made the bench about twice as long: 86 s of CPU time at ff_hot against 38 s before (signoff's user time), of which the comparator takes 43 s (ngspice's analysis time, 93 s with it and 50 s without, side by side).

## The coarse comparator

sacmp resets its rails in two stages already (M7 and M8 lift an and ap, then the rail NMOS). In the same deck at ff_hot, without the output stage, its rails pass 0.3 V at 0.532 ns with the 1 µm rail NMOS (M12, M14) and at 0.477 ns with 2 µm. The wider NMOS moved the coarse decision at ss_cold from 0.593 to 0.611 ns in sacmp_decision, and sacmp's rail NMOS are now 2 µm: the coarse rails were the latest in adc_steps at ff_hot with 1 µm (0.537 ns through 0.3 V, against the 0.52 ns bound).
