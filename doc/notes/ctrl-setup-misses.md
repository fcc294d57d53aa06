# Paths that missed setup at ss_n40C_1v60

## Symptom

The flow runs made for the codes read from the bit latches (`flow/run.sh` into
build/flow_logic, routed, sky130hd) missed setup at ss_n40C_1v60. The first three misses were
paths with half a period between a rising-edge and a falling-edge register:

| Run | Worst path | Slack (ns) |
|---|---|---|
| first | cycle_is[14] to valid_hold, cal_hold and d1_hold | -0.109 |
| after the first fix | smp_seen through next_is to the fine SARs' strobe enables | -0.120 |
| after the second fix | turn to the strobe enable through or2_4 and or4_1 (1.43 ns for the or4_1) | -0.094 |
| after the third fix | div_fit to div_rem[8] in the divider, a whole period | -0.148 to -0.166 |
| after the fourth fix | mul_acc[9] to mul_acc[15] in the multiply, a whole period | -0.081 |
| cycle_ahead added, before the coarse strobe fix | smp_seen to stb_c through an or4_1 (1.53 ns), a half period | -0.90 after placement, -0.75 after the clock tree |

The controller before this change met every path with at least 0.074 ns, and each new
placement lost one of these.

## Cause

Each half-period path started at a register of one clock edge and ended at one of the other,
with a decode or a wide OR in between. ABC maps with the typical Liberty, where those gates
look fast; at ss_n40C_1v60 a four-input OR of the smallest size took 1.43 ns. In the divider,
synthesis had merged the two sums and their select into one adder with a selected operand,
so div_fit (a dfrtn_1 at 1.2 ns from clock to output) started the carry chain.

## Fix

Each decode now ends in a register of the launching edge's own type, so that only a wire or
a two-input gate crosses the half period:

- The finished sample's codes are taken at cycle 15 from a falling-edge register (keep_codes)
  set at cycle 14. d1 is stable from cycle 9, valid_now and cal_now from cycle 1, and nothing
  reads the kept codes before the next sample's cycle 5.
- The fine SARs' first strobe enables (arm_a, arm_b) are decided on the falling edge before
  the rising edge that launches them, from cycle_is[10] and cycle_is[13].
- Each fine SAR keeps busy, a falling-edge copy of |turn[6:1] (set by start, cleared after
  bit 1), and its strobe enable is arm | busy.
- The divider registers the next step's addend (the divisor or its negative) in place of
  div_fit. The divisor and its negative are stable from the third of the five plain shifts on,
  so every quotient is as before.

ctrl_tb (failures 0 of 31 checks, every case's R and offset as before), ctrl_reset (0 unknown
outputs) and the model's sine, steps and transitions (the same codes and levels as before
the change) hold with every fix.

The multiply's miss ran through an o32ai_1 with 1.18 ns of output slew that the resizer did
not size up, in an 8-bit accumulator segment that `rtl/sar_cal.sv` gave one period.

## Second round

Every path that lost one of the placements above either crossed half a period from the
rising-edge count or ran through a carry chain of eight or more bits. We removed both kinds
instead of fixing the path that missed last:

- The controller keeps cycle_ahead, a falling-edge copy of the count that the next rising
  edge will load. A restart is predicted from clk_smp and smp_seen exactly as the count sees
  it at that edge (clk_smp high and smp_seen low), so every falling-edge decode of cycles 3
  to 15 (pointers, tie forces, clears, amplifier and array selection, the fine SARs' load and
  start, the calibration's cycle 7 and 14) now has a whole period from a falling-edge
  register. Cycles 1 and 2 are still decoded from cycle_is, because cycle_ahead holds its
  reset value at the first falling edge after a reset released with clk_bit low.
- The coarse strobe enable is decided on the falling edge before its rising edge, from
  cycle_ahead, the restart prediction and running as it will be after that falling edge.
  The first placement with cycle_ahead but the old enable lost 0.75 ns on it, because the
  new netlist put an or4_1 of next_is behind smp_seen.
- The multiplier takes two bits of m a cycle. The two partial products are formed a cycle
  ahead and merged into the accumulator by one carry-save stage, and the accumulator adds in
  six 4-bit segments. The five pairs go in at counts 0 to 4 and the segment carries have
  settled after count 9, so mul_done still comes at count 11 and dout and dvalid keep their
  cycles.

We checked the change against the previous RTL with a scratch testbench that runs both
controllers side by side for three resets of about 20,000 cycles each, with random latch
taps and decisions and clk_smp out of step now and then, and compares every output on every
edge: no output differed (three seeds), while a one-bit change in the strobe decode or the
multiplier's carries gave thousands of differences. ctrl_tb gave failures = 0 of 31 checks,
ctrl_reset 0 unknown outputs of 72, and the model's sine codes, steps and transition levels
are the same files as before (r_gain 193, cal_error 0).

The routed controller then met setup everywhere (`flow/run.sh` into a scratch folder,
sky130hd, NUM_CORES=1, about 615 s of CPU):

| Flow settings | slack_slow_ns | Worst setup path | slack_fast_ns |
|---|---|---|---|
| as committed (SETUP_SLACK_MARGIN 0.05, HOLD_SLACK_MARGIN 0.1) | 0.100 | a_clr, an output | -0.016 (b_tie[0] hold at ff_n40C_1v95) |
| SETUP_SLACK_MARGIN 0.15, HOLD_SLACK_MARGIN 0.2 | 0.091 | an output | -0.014 |

The worst setup paths are now the falling-edge outputs (0.10 to 0.32 ns at ss_n40C_1v60).
The register-to-register paths follow close behind, all whole-period paths in sar_cal: the
divider's addend select with 0.111 ns, the sum of four sigma with 0.117 ns and the
multiply with 0.164 ns (mul_even to mul_acc[7], a dfrtn_1 of 1.07 ns, an xor3_1 of 1.19 ns,
then the 4-bit segment and the load select). Cells at ss_n40C_1v60 are slow enough that
even a 4-bit segment behind the carry-save stage takes most of the period. The larger
margins moved nothing, so they are not kept. With the delay cells kept out of the flow
(`doc/notes/ctrl-fall-hold.md`) the worst setup slack was 0.065 ns at ss_n40C_1v60. The hold miss is in `doc/notes/ctrl-fall-hold.md`.
