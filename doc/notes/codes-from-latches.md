# Codes read from the bit latches

The controller now records every decision that moves an array from the up latch of its bit,
not from the comparator. Only the seventh decision of each fine SAR, which moves nothing, is
still read from the fine comparator's output stage, and equal outputs there read as 0. The
coarse comparator is no longer an input of the controller.

## Why

Routed, the controller's registers sample their comparator inputs 0.85 to 1.08 ns before
clk_bit falls at ss_n40C_1v60 (0.17 to 0.26 ns at ff_100C_1v95), because the input path is
longer than the clock tree. A decision landing in that window set its latch, so the array
moved, while the controller recorded a tie and raised the tie force. The force found the up
latch set and did nothing, and the code then differed from the array by that bit's whole
weight.

Reading only the up latches with the old force, which was raised only where the comparator
read as a tie, does not work either. The up latch alone cannot tell a 0 from a tie, so no
force would ever be raised. In the noiseless calibration at tt no coarse latch would set and
D1 would read 0 instead of 31.

## What changed in the logic

Every array bit (six coarse, six of each fine SAR) gets its tie force at the falling edge
after its strobe, whatever the comparator did. The partner's inhibit leaves a set latch
alone, so the force sets the 0 side only where no rail has risen, and every bit ends with
exactly one latch set. Each pointer now stays high through that falling edge and one cycle
more, so the force and its pointer overlap at every corner. The three tie lines of a SAR are
kept (bit index mod 3).

| Bit | Pointer high | Tie force | Code read |
|---|---|---|---|
| coarse k | falling edges 7 - k to 9 - k | falling edges 8 - k to 9 - k | falling edge 9 |
| fine k, strobed at the rising edge of cycle s | falling edges s - 1 to s + 1 | falling edges s to s + 1 | with the seventh decision |
| fine seventh decision | none | none | falling edge after its strobe, from cmp_a_* or cmp_b_* |

As an example, the coarse MSB is strobed at the rising edge of cycle 3. Its pointer rises at
the falling edge of cycle 2, its force (line 2) rises at the falling edge of cycle 3, and both
fall at the falling edge of cycle 4. Line 2 is next used by bit 2, whose pointer rises at the
falling edge of cycle 5, a whole cycle after the MSB's force ends.

The whole coarse code is taken at the falling edge of cycle 9, a cycle after the LSB's force,
and the latches are cleared at cycle 14. A fine SAR takes its six array bits on the same edge
as its seventh decision, a cycle after bit 1's force and before the array's next load (ping
by the falling edge of cycle 2 of the next sample, cleared at 8; pong by 5, cleared at 11). No
cycle of latency is added, and the output codes and the trace keep their timing.

A late decision is now either in the latch and in the code, or forced to 0 in both, so it
costs at most one LSB of its SAR, as in any SAR with a consistent tie. A late seventh decision
still reads as 0, one fine LSB.

## Timing constraints

The up latches' read taps (c_rd, a_rd, b_rd) are static when read. An up latch can only be
set by its rail before the strobe ends, so it is launched 1.5 ns after the falling edge of
its force (with margin over 0.3 ns of strobe path and 0.4 ns through the latch and its read
buffer) and captured at the next falling edge. It changes next at its clear, a controller
output, so its earliest change is fall_hold after an edge. The fine output stages keep their
constraint against the rising edge (0.1 to 1.6 ns) and now serve the seventh decisions only.

The last flow run on these files (`SIGNOFF_DIR=build/flow_logic flow/run.sh`, routed,
sky130hd) gave the figures below. The latch taps must be at the pin 0.89 ns before the
falling edge that reads them at ss_n40C_1v60 (0.31 ns at tt_025C_1v80, 0.15 ns at
ff_100C_1v95), the modelled read buffer and its 30 fF included, which leaves them almost four
nanoseconds of slack. The seventh decisions must be there 0.07 ns before the edge at
ss_n40C_1v60.

| Figure | Value |
|---|---|
| route_violations | 0 |
| slack_slow_ns | -0.081 (mul_acc[9] to mul_acc[15] in the calibration multiply) |
| slack_fast_ns | -0.0001 (c_ptr[2] at ff_n40C_1v95) |
| out_max_tt_ns, out_max_ss_cold_ns, out_max_ff_hot_ns | 1.345, 2.712, 0.941 |
| out_min_ff_hot_ns | 0.720 |

Both slacks are still open (see `ctrl-setup-misses.md` and `ctrl-fall-hold.md`). The
earliest falling-edge output could not be raised to 0.85 ns together with the 2.8 ns budget
at ss_cold, so fall_hold stays at 0.7 ns and the rails must reset faster at ff_hot instead.

## Verification

ctrl_tb checks the new pointer, force and clear sequence on every cycle, and adds two cases
after calibration in which every decision lands at a seeded time between the routed read
deadline (1.08 ns before the falling edge) and the falling edge, once with every strobe and
once with a quarter of them never deciding. The model's controller then sees the fine output
stages 1.08 ns late, as the routed registers do. For every array bit of every SAR, each such
decision must leave exactly one latch set, up for a 1 and down for a 0 or none, and the code
bit must equal the latch. Every array bit must be seen late both ways. The late case with all
strobes deciding must give codes within 1 of the nominal case.
