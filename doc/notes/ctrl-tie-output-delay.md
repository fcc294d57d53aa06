# Tie outputs later than the output budget

## Symptom

In the routed controller (`make flow`, flow/constraint.sdc) the six tie outputs c_tie, a_tie
and b_tie rise up to 3.09 ns after clk_bit's falling edge at ss_n40C_1v60, against the 2.8 ns
that puts them in place 0.3 ns before the next rising edge. They miss by 0.11 to 0.29 ns and
set slack_slow_ns (-0.286). Every pointer, clear and other falling-edge output arrives by
2.73 ns. At tt and ff_100C_1v95 the ties also exceed the output budgets (1.49 ns against 1.45,
1.02 ns against 1.0), while the other outputs meet them.

## Cause

A tie pulse starts on a falling edge and ends on the next rising edge, so it is the XOR of a
falling-edge toggle and its rising-edge copy. That XOR is one gate more than a pointer has.
The latest path, a_tie[0] at ss_n40C_1v60:

| Stage | ns |
|---|---|
| clock tree to the toggle register | 1.21 |
| `dfrtn_1` clock to Q (drives the XOR, the copy and its own toggle) | 1.08 |
| `xor2_2` | 0.43 |
| port buffer `buf_6` into 32 fF | 0.37 |
| total | 3.09 |

A pointer takes the same tree, 0.97 ns in its register and 0.45 ns in its port buffer, 2.65 ns
in all. The flow's repair after the tree sized the XOR and the buffer up and stopped there
(RSZ-0062). No cluster setting of the tree builder gave a shallower tree.

## Fix

Each SAR now has three tie lines, one for the bits whose index modulo 3 is 0, 1 and 2
(coarse bits 3 and 0, 4 and 1, 5 and 2; fine bits 6 and 3, 4 and 1, 5 and 2). A tie line is a
plain falling-edge register, high for exactly one cycle, because the next bit on the same line
is armed a whole cycle after the pulse ends; two consecutive tied bits use different lines. The
start of a tie now takes a pointer's path. The same flow run (`make flow`, NUM_CORES=2) then gave
a latest falling-edge output of 2.70 ns at ss_n40C_1v60, 1.34 ns at tt_025C_1v80 and 0.93 ns at
ff_100C_1v95, and slack_slow_ns of +0.074 ns. ctrl_tb checks each line in every cycle
(coarse_ties, fine_ties), and the bitlatch bench forces another line's tie while bit 5 is armed.
