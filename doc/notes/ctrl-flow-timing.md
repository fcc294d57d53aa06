# Controller timing through the stock flow

The controller `sar_ctrl` runs through OpenROAD-flow-scripts on sky130hd with `flow/run.sh`
(the bench ctrl_flow, or `make flow`). The flow repairs at two Liberty corners, ss_n40C_1v60
and ff_n40C_1v95, with a hold margin of 0.1 ns. ss_n40C_1v60 is the Liberty of the converter's
own ss_cold corner, and SKY130's cells at 1.60 V are slower cold than hot. The script then
times the routed design in OpenSTA with one Liberty loaded at a time, the parasitics that
OpenRCX extracts from the route, the propagated clock tree and a 5 % derate (late 1.05, early
0.95, on cells and nets).

| Name in the figures | Liberty | Used for |
|---|---|---|
| ss_cold | ss_n40C_1v60 | slack_slow_ns, output arrivals |
| ss_hot | ss_100C_1v60 | slack_slow_ns |
| ff_cold | ff_n40C_1v95 | slack_fast_ns |
| ff_hot | ff_100C_1v95 | slack_fast_ns, output arrivals |
| tt | tt_025C_1v80 | output arrivals |

slack_slow_ns is the worse setup or hold slack of ss_cold and ss_hot, and slack_fast_ns that
of ff_cold and ff_hot. The script fails when a file is missing, when a net other than the
tree's dummy loads has no parasitics, or when an endpoint is untimed.

## Constraints

clk_bit is 160 MHz (6.25 ns, 50 % duty). The cycle count, the strobe enables and the copies
that end the tie pulses change on its rising edge, and every other register on its falling
edge. All arrivals count from the ideal clock edge at the pin, so the clock tree is part of
every output delay.

| Ports | Launched on | Constraint | Reason |
|---|---|---|---|
| c_ptr, a_ptr, b_ptr, c_clr, a_clr, b_clr, c_sft_p, c_sft_n, amp_rst, amp_en, sel_a, sel_b, smp_cal | falling edge | arrive from 0.4 to 2.8 ns after it | in place 0.3 ns before the next rising edge at ss_cold; a pointer falls no earlier than the latest decision of its strobe (0.4 ns at ff_hot) |
| c_tie, a_tie, b_tie (start) | falling edge | as above | |
| c_tie, a_tie, b_tie (end) | rising edge | before the next falling edge | the next pointer of the same parity rises there |
| stb_c, stb_a, stb_b | rising edge | from 0.3 ns after it to 0.3 ns before the next | setup of the clock-gate latch in the core, and the core's clock closing it |
| dout, dvalid, cal_busy, cal_error, raw_\* | falling edge | within a period | |
| cmp_\* | (input) | 0.1 to 1.6 ns after the rising edge | strobe path 0.3 ns and the slowest specified decision 1.3 ns at ss_cold; a full-scale decision |
| clk_smp | (input) | 0 to 0.1 ns after the rising edge | |
| rst_n | (input) | one period to every register, no hold check | released asynchronously |

A budget after the falling edge is an output delay of one period less the budget against the
falling edge. The port's capture edge is ideal, so the required time is exactly the budget
after the ideal edge that launched the data. The start and the end of a tie pulse are judged
against two virtual clocks (tie_start, tie_end), each with a false path from the other edge,
so a rising-edge launch never meets the start's budget and a falling-edge launch never the
end's. The comparators are read only to record the codes and no decision is a clock.

The loads come from the floorplan. The controller's die is about 240 µm on a side with the
analog blocks in a strip beside it, so the farthest array's drivers are about 200 µm of met2
and met3 from a pin, 28 fF at the flow's 0.14 fF/µm. A step into each input of the bit latch's
schematic netlist at tt (a small ngspice deck, charge over the swing) gave 1.9 fF for the
pointer, 1.4 fF for the tie force and 2.6 fF for the clear.

| Ports | Load (fF) |
|---|---|
| pointers (a latch pair), ties (three latches), shift, amplifier, selection, smp_cal, strobe enables | 32 |
| clears (the 12 latches of a SAR) | 60 |
| code outputs (a register beside the macro) | 5 |

Inputs are driven by `buf_2` and clk_bit by `clkbuf_8`.

## Calibration datapath

At ss_n40C_1v60 a gate of the kit takes 0.3 to 1 ns and a flop 1 ns from clock to output, so
a bit period holds about ten gates after the tree's skew, the flop and its setup. The first
run with the constraints above (on the new controller, with the old `sar_cal`) missed by up to
1.14 ns inside `sar_cal`, where adders up to 24 bits wide had one cycle. `rtl/sar_cal.sv` was
rebuilt so that no adder is wider than 12 bits, with every output in the same cycle as before.

| Path before (slack at ss_cold) | Now |
|---|---|
| code_base from cal_mean and D1, 24 bits (-1.14 ns) | 266752 - cal_mean in three 8-bit segments, each carry a cycle later (static after calibration); D1 joins the top 11 bits when the multiply starts |
| dout from code_base + product, 24 bits (-1.09 ns) | the accumulator starts from code_base, so dout only clamps it |
| accumulator, 24 bits (-0.89 ns) | sigma (10 bits, signed) is the multiplier and R the addend; each partial product is registered a cycle ahead; the accumulator adds in three 8-bit segments with registered carries, and two cycles take them up |
| cal_mean from the sum of four D1 and the product (-0.75 ns) | the accumulator starts from (sum_d1 + 2) 2^13, so cal_mean is a shift |
| divider, 17-bit compare and subtract (-0.74 ns) | five plain shifts (trials 1 to 16 never fit a divisor of 32 to 192), then non-restoring steps with both 10-bit sums formed and the divisor's negative registered |
| sigma and delta from dm_done through the engines' multiplexer (-0.53 ns) | codes captured first; sigma and delta a cycle later |
| calibration sums (-0.07 ns) | added a cycle after the count; the window test of the last sample compares its delta with bounds formed from the first three, and only cal_error follows it in that cycle, the retry a cycle later |

The old and the new `sar_cal` were run side by side in Icarus (a scratch harness), every output
and `r_gain` and `cal_mean` compared at every rising edge: 12 seeds of 60,000 cycles, random
codes including wrapped deltas, calibrations that pass and that fail three times, resets in the
middle of a sample. No difference. Each of four planted slips (sign weight, end count, first
remainder, a carry) gave over 1,700 differences. The divider was also checked for every divisor
from 32 to 192 against 2^15 / divisor. ctrl_tb gives failures = 0 with 30 checks, and its log
is the same line for line with the old `sar_cal`; ctrl_reset gives 0 unknown outputs of 69.
No multicycle exception is used.

## Routed result

`make flow` (NUM_CORES=2) on the controller and the `sar_cal` above printed:

| Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss_n40C_1v60 | -0.286 | 0.649 |
| ss_100C_1v60 | 0.061 | 0.642 |
| ff_n40C_1v95 | 1.204 | 0.201 |
| ff_100C_1v95 | 1.201 | 0.217 |
| tt_025C_1v80 | 0.954 | 0.316 |

So slack_slow_ns = -0.286 and slack_fast_ns = 0.201, with no routing violations. At ss_cold
only the six tie outputs miss; every internal path meets, `sar_cal`'s with 0.22 ns to spare.

Falling-edge outputs, arrival after the falling edge at the pin (ns, largest and smallest):

| Group | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pointers | 1.32, 1.06 | 2.67, 2.13 | 2.40, 1.98 | 0.91, 0.74 |
| clears | 1.35, 1.12 | 2.73, 2.30 | 2.48, 2.07 | 0.94, 0.77 |
| ties | 1.49, 1.21 | 3.09, 2.44 | 2.74, 2.24 | 1.02, 0.83 |
| shift, amplifier, selection, smp_cal | 1.32, 1.09 | 2.68, 2.17 | 2.44, 2.03 | 0.92, 0.76 |
| all (out_max, out_min) | 1.49, 1.06 | 3.09, 2.13 | | 1.02, 0.74 |

The strobe enables arrive 1.21 to 1.43 ns after the rising edge at tt, 2.37 to 2.91 ns at
ss_cold and 0.83 to 1.01 ns at ff_hot, and the ties end 1.44, 2.97 and 0.98 ns after it. The
clock tree's latency is 0.51 to 0.67 ns at tt, 0.98 to 1.27 ns at ss_cold and 0.36 to 0.48 ns
at ff_hot.

The routed controller has 2,052 cells (21,995 µm² of cells on a 56,699 µm² die). The flow took
461 s of wall time and 787 s of CPU time, of which detailed routing took 245 s. With other
simulations beside it (load average 4 to 5 on the 8 cores) the same run took up to 854 s.

## Open

The tie outputs arrive up to 3.09 ns after the falling edge at ss_cold against 2.8, and above
the tt and ff_hot budgets too (doc/notes/ctrl-tie-output-delay.md). Three internal paths of the
controller have thin margins at ss_cold, each a half period from a rising-edge register: stb_c
from smp_seen (0.03 ns), sel_b from cycle_is[11] (0.09 ns) and d1_hold from cycle_is[14]
(0.10 ns).

The clock tree is three `clkbuf_16` deep for 402 sinks. Clusters of 30 to 100 sinks, automatic
clustering, a longer buffer distance and smaller buffers gave no shallower tree at placement.
`buffer_ports` in this flow puts a `clkdlybuf4s15_1` at every port. Repair resizes those on
late outputs, and the rest keep their delay where it costs nothing (0.85 ns on stb_c, which has
3 ns to spare).

Earlier settings still in `flow/config.mk`: ABC's delay target of 2.5 ns at the typical
Liberty, adders left to Yosys's carry chains, and neither set-type flops nor `maj3`. Before the
converter's corners were used the flow repaired at ss_100C_1v60, with a 2 ns budget for every
switch output and 5 fF loads.
