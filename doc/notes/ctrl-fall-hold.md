# Earliest controller output against the ss_cold budget

## Symptom

With fall_hold raised from 0.7 to 0.85 ns in `flow/constraint.sdc`, the routed controller
(`flow/run.sh` into build/flow_logic, sky130hd) missed hold at the fast corners:
hold_slack_ff_cold_ns -0.170, hold_slack_ff_hot_ns -0.152, out_min_ff_hot_ns 0.698. The
resizer found 37 output endpoints short of hold after the clock tree and inserted no buffer
on any of them. The latest outputs were inside their budgets (1.358 ns at tt_025C_1v80,
2.730 ns at ss_n40C_1v60, 0.945 ns at ff_100C_1v95). A run at 0.75 ns missed as well
(hold_slack_ff_cold_ns -0.059, out_min_ff_hot_ns 0.709), also with a repair after global
routing.

## Cause

The same output path has to arrive by 2.8 ns at ss_n40C_1v60 and no earlier than fall_hold
at ff_n40C_1v95 and ff_100C_1v95. On the routed controller each falling-edge output's latest
arrival at ss_n40C_1v60 is 3.3 to 3.7 times its earliest at ff_n40C_1v95, with the 5 % derate
on both sides (amp_en: 2.505 ns against 0.685 ns; a_clr: 2.725 ns against 0.815 ns). The
clock tree, the flop and the port buffer all scale alike between the corners, and the flop's
fastest falling Q at ff is a quarter of its slowest rising Q at ss. Since 2.8 / 0.85 is 3.29,
no output can meet both. A delay cell added for hold costs about 3.5 times its fast-corner
delay at ss_cold, which the outputs' 0.07 to 0.3 ns of setup slack cannot pay.

The placement and global-route estimates also put the earliest outputs 0.13 to 0.18 ns later
at ff_n40C_1v95 than the routed extraction did, so the resizer saw hold as met and added
nothing even where setup had room.

## Fix

fall_hold stays at 0.7 ns. Even that is held only just: the last run gave
hold_slack_ff_cold_ns -0.0001 (c_ptr[2]), hold_slack_ff_hot_ns 0.020 and out_min_ff_hot_ns
0.720, and an earlier one 0.694 ns at ff_100C_1v95. This is still open. The 0.15 ns of margin that the bit latches need between the rails'
reset and the next pointer at ff_hot has to come from the rails: the fine rails must fall
through 0.3 V by 0.55 ns after clk_bit falls, against 0.76 ns now.

## Runs with the second round of setup fixes

With the setup fixes of `doc/notes/ctrl-setup-misses.md` (second round), the routed
controller missed hold at ff_n40C_1v95 by a few ps on the earliest outputs:

| Flow settings | hold_slack_ff_cold_ns | hold_slack_ff_hot_ns | out_min_ff_hot_ns |
|---|---|---|---|
| as committed | -0.016 (b_tie[0]), -0.011 (b_ptr[6]) | 0.003 | 0.703 |
| SETUP_SLACK_MARGIN 0.15, HOLD_SLACK_MARGIN 0.2 | -0.014 | 0.004 | 0.704 |
| delay cells in DONT_USE_CELLS | 0.025 | 0.049 | 0.749 |

b_tie[0] arrives 0.683 ns after the falling edge at ff_n40C_1v95: 0.378 ns of clock tree,
0.195 ns of dfrtn_1 and 0.110 ns of port buffer. Its setup slack at ss_n40C_1v60 is
0.321 ns and that of b_ptr[6] 0.297 ns, so the early outputs have room for a small buffer.
The resizer found 31 endpoints inside the hold margin after the clock tree and, in both
runs, inserted nothing ("Unable to repair all hold checks within margin"), also with
HOLD_SLACK_MARGIN at 0.2.

We then kept the kit's delay cells (dlygate4sd*, dlymetal6s*) out of the flow, so that a
hold repair would have to use a plain buffer. The resizer still inserted none, but the
netlist mapped without those cells placed differently and met hold with 25 ps at
ff_n40C_1v95 (and setup with 65 ps at ss_n40C_1v60), so `flow/config.mk` keeps the list.
Two runs of the same files gave the same figures, as did the two runs without the list, so
the flow is deterministic at OR_SEED 7. This margin comes from the placement and is not a
repair, so another change of the netlist can lose it again. The lasting fix is still on the rails' side, or a hold repair that the
resizer carries out on the output paths with setup room.
