Design review findings
======================

The plan was reviewed once before any circuit was drawn, by reading and
calculation. Three cases were then read from the plan and the specification
alone, a second review of the plan followed the first working converter, a
third one reviewed a change to the strobe timing after the controller was
routed, a fourth one the bit latches that replaced that change, and a fifth
one the codes read from those latches and CI's CPU time. Each finding is
listed with the case that fails, how serious it is, what was changed, and
the test or run that now covers it. "Not covered" says where no run covers a
finding, and why.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Toggling one shift unit on one side moves the difference by only half a
       coarse LSB, so Dp - Dm halves and an 8 LSB sawtooth appears on every
       coarse code.
     - serious
     - Each side has its own shift control; sft_n drops for the +1/2
       evaluation and sft_p for the -1/2 one, so the two evaluations are one
       coarse LSB apart at one common mode.
     - adc_steps (a bin centre, 0.171875 V, and coarse boundaries, 0 V and
       0.5 V, among the 12 steps; the project row dp_minus_dm holds
       mean(Dp - Dm) between 16 and 32). ctrl_tb checks sft_p and sft_n in
       every cycle of every sample (shift_states), and its planted fault
       exchanges the two shift units.
   * - R2
     - In the noiseless schematic the calibration input is exactly on a
       coarse threshold and one evaluation is exactly on a fine one, so a
       latch sits mid-rail and an unknown enters every later code.
     - serious
     - The input bridges have one threshold at vdd/2, and sar_ctrl reads both
       latch outputs and takes equal outputs as a 0.
     - adc_steps at tt calibrates on exactly 0 V, and its post script fails on
       an unknown or out-of-range code. ctrl_tb forces equal latch outputs
       during calibration, once at single decisions and once through a whole
       calibration, and checks every output on every clock edge
       (equal_outputs, known_outputs); ctrl_reset does the same from reset.
   * - R3
     - Without clk_smp the controller's cycle 0 falls wherever rst_n is
       released, and only 2 of 16 release phases work.
     - serious
     - clk_smp is sampled on falling edges of clk_bit and restarts the count.
     - adc_steps releases rst_n 37 ns into a sample. ctrl_tb releases it in
       both halves of all 16 bit cycles, and twice with clk_smp falling after
       clk_bit, and needs the nominal R, offset and codes each time
       (reset_phase).
   * - R4
     - With the amplifier's reset and detector on vdd the gain spans 3.6 to
       9.5 over the crossings, wider than any centring allows.
     - serious
     - The amplifier resets to vrefa and its detector runs from vrefa.
     - amp_gain at tt, ss_cold and ff_hot in CI on the extracted amplifier,
       with the project rows amp_gain_max (at most 7.3) and
       amp_gain_max_supply (ss at -40 C and 1.98 V). The four crossings were
       run once with `make crossings` (doc/notes/crossings.md): 4.53 to 7.27
       extracted. ctrl_tb runs the model at a gain of 7.3 with 15 mV
       (3 sigma) amplifier, coarse and fine offsets of both signs and needs
       both fine codes of every input inside the full scale within 1 to 126
       (fine_span); at a gain of 9.5 the same case clips Dp at 127.
   * - R5
     - Calibration assumed the pins at the common mode; a 1.2 V input during
       calibration divides by zero.
     - serious
     - While calibrating, the bootstrapped switches stay open and the top
       plates track vcm; a denominator outside 8 to 48 repeats calibration,
       and three failures raise cal_error.
     - adc_steps holds its first step (-0.92 V) at the pins from power-up.
       ctrl_tb calibrates with 0.5 V, 1.2 V and a full-scale sine at the pins
       and needs the result of 0 V (pins_in_cal); a clipped denominator and
       one above the window must end in three attempts and cal_error
       (cal_retry).
   * - R6
     - clk_smp fell on the edge that strobes the first coarse decision.
     - minor
     - Tracking ends on the falling edge of cycle 2, 3.1 ns before the first
       strobe.
     - adc_steps prints strobe_after_sample_ns, held to at least 1 ns by a
       project row at every corner.
   * - R7
     - The DNL budget left out the rounding of Dp - Dm in calibration.
     - minor
     - DNL budgeted as 3/A, design centre A = 5.7.
     - The model's dnl row and the gain_spread stretch row at every corner
       with three mismatch seeds in CI, and over 30 seeds at each corner
       with `make model-sweep` (doc/datasheet.md).
   * - R8
     - The settling window left out the controller's 1.5 ns, and a one-cycle
       multiply does not fit.
     - minor
     - Arrays settle in 1.6 ns, d_cosim carries the controller's output
       delay (2 ns since S2 below), and the multiply is shift and add over
       11 cycles.
     - Superseded by the bit latches (fourth review): no decision passes
       through the logic, and the controller only has to place its outputs
       0.3 ns before the next rising edge. adc_steps at every corner with that
       corner's controller delay, and ctrl_slack_slow.
   * - R9
     - The CPU budget had no margin.
     - minor
     - Faults are aimed at short benches; the deck fixes its step and
       tolerances.
     - CI's log of the whole run; the README states the time of one adc_steps
       run (523 s of CPU time alone at tt, above the 6 minute aim, listed in
       signoff/pending), and the circuit faults are aimed at sacmp_decision
       and the drawn amplifier's LVS.
   * - R10
     - The amplifier's noise term was loose and the comparator had no target.
     - minor
     - Budget rewritten; comparator noise at most 400 uV rms.
     - The noise row at 85 C on every corner.

Cases read from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Every bench drove the sampler with DC, so a switch whose Ron rises at
       high inputs would pass while the 4.9 MHz SNDR is missed.
     - serious
     - A bench runs the sampler on a 4.9 MHz, -0.5 dBFS sine through 50 ohm.
     - boot_track at every corner, its sample_error_uv held to the 300 uV of
       the sampler budget by a project row. The model bench runs the same
       deck at each corner and seed and gives the model its held gain and
       third-order error.
   * - C2
     - The controller's slack was not tied to the 1 ns that the SAR loops
       assume, so a routed controller could leave the fine array 0.75 ns.
     - serious
     - ctrl_flow constrains clk_bit's falling edge to every switch,
       strobe-enable and amplifier output to 2 ns at the slow corner, clock
       tree included (S2 below), and adc_steps' bridges carry 2 ns.
     - Superseded by the bit latches (fourth review, T5): ctrl_routed_tt,
       _ss_cold and _ff_hot, and ctrl_slack_slow.
   * - C3
     - A plain vcm switch leaves a smaller pedestal than the bootstrapped one,
       so the gain is calibrated at another common mode.
     - serious
     - The vcm path is an identical bootstrapped switch, fed through 50 ohm
       like the input, since the held pedestal follows the source impedance.
     - adc_steps measures the coarse plates' common mode before evaluation in
       the calibration and the stepped samples, and the project row
       plate_cm_shift holds the difference within 10 mV (about 1.5 % of
       gain, from amp_gain's 5.96 at 0.85 V and 5.20 at 0.92 V). The model
       takes its calibration curve at 0.88 V and its conversion curve 10 mV
       lower, the row's bound, from its own amplifier deck.

Second review
-------------

The plan was reviewed again after the converter first worked on
transistors, looking at what was still to be built: mismatch and crossings,
the drawn amplifier, the model, the controller's benches and flow, and the CI
budget.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The reciprocal is taken at one calibration point, so a bent
       amplifier is not cancelled. With a mismatch offset on the coarse
       comparator every coarse boundary steps by about 3c LSB for a cubic
       term c, and a linear model hides it.
     - serious
     - amp_gain prints the gain at +-45 mV over the gain at +-5 mV, held
       within 3 %. The model takes the measured transfer curve.
     - The project row amp_compression at every corner (0.990 to 1.012 on the
       extracted amplifier) and at the crossings; 10 mismatch samples of the
       extracted amplifier at tt gave 0.976 to 1.026 (doc/notes/mismatch.md).
       The model bench measures the nine-point curve at each corner and seed,
       and the dnl row and model_agree use it.
   * - S2
     - The controller was given 1 ns from clk_bit's falling edge to its
       outputs, but tree, clock-to-output and port buffer take 1.5 to 2.1 ns
       at the slow corner.
     - serious
     - The controller's budget is 2 ns, and adc_steps' bridges carry 2 ns at
       every corner.
     - The 2 ns budget missed (2.41 ns routed) and was replaced by the bit
       latches of the fourth review; adc_steps now carries each corner's
       budget (T5 below).
   * - S3
     - The fine span holds 7.3 x 64.25 mV + 15 mV with 3 sigma offsets, but
       the gain row allows up to 8.
     - minor
     - The project holds the gain at most 7.3 at every corner and crossing.
     - The project rows amp_gain_max and amp_gain_max_supply, and the
       crossings run. The measured 3 sigma offsets are 10.9 mV coarse,
       12.4 mV fine and 7.9 mV in the amplifier (doc/notes/mismatch.md).
   * - S4
     - Transients are noiseless, so a slow comparator ramp gives an offset
       but no noise, and the model's noise draws would come from no block
       simulation.
     - minor
     - The model bench runs its own .noise decks and labels the noise an
       estimate.
     - The model bench's noise deck (bench/model/noise.sp) at each corner
       and seed; its draws carry the noise row's factor of 2 and are labelled
       an estimate in the bench's log and in doc/model.md.
   * - S5
     - A sine histogram of 4096 samples gives about five hits a code, so the
       dnl row would fail on counting alone.
     - minor
     - DNL comes from the 511 transition levels found by bisection with the
       noise draws frozen.
     - The dnl row, from 511 transition levels bisected with the noise draws
       frozen, and tests/test_linearity.py (a missing code gives -1, the
       worst value picked in both orders, a garbled level record fails).
   * - S6
     - At 0.7 x 4.5 the rounding of a noiseless calibration can cost more
       than the 0.7 dB of the gain-spread stretch row.
     - minor
     - Left to the model's results; a residue that moves between the four
       calibration conversions is the first thing to try.
     - gain_spread (stretch, printed) at every corner with three seeds in CI,
       where it is met (0.03 to 0.69 dB), and over 30 seeds with `make
       model-sweep`, where it misses on 11 of 90 seeds (up to 1.33 dB at
       tt), as this finding predicted (doc/datasheet.md). The calibration was
       not changed, because the row is a stretch row and sndr and dnl hold on
       every seed.

Third review
------------

Once the controller was routed, its switch outputs came 2.41 ns after clk_bit's
falling edge at the cells' slow corner and 2.66 ns at the converter's own
ss_cold corner, and adc_steps at ss_cold with 2.7 ns in its bridges missed
line_corners (3.74 LSB). A change was proposed: a delay chain in front of the
comparator strobes (1.22 ns at ss_cold), a 2.8 ns budget for the controller
and 2.8 ns in the bridges. One reviewer, who had no part in the change, read it
with the specification, the plan and the routed netlist, ran small decks of the
strobe path with the real comparators as loads, and timed the routed
controller at four Liberty corners. The change was then taken back
(doc/notes/controller-delay-ss-cold.md).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss_cold the controller captures a decision 3.125 + 1.12 - 0.43 ns
       after clk_bit rises and its input path takes 2.16 ns, so a decision
       must be ready by 1.66 to 2.02 ns. With the chain the comparators give
       it at 2.05 ns (coarse) and 2.39 ns (fine) for 0.5 mV, and a late read
       keeps the latch's previous decision. d_cosim reads at the ideal edge
       and cannot see it.
     - serious
     - Change taken back. A strobe path near 0.8 ns in all, ended by
       clk_buf's own edge, would leave about 0.2 ns on both sides.
     - Superseded: decisions no longer pass through the logic (fourth review,
       T1 and T4). Where the routed controller reads the comparators is V1.
   * - D2
     - One comparator input delay (3.2 ns) at every corner made the fast
       corner's setup slack -0.40 ns on the routed netlist, where the core
       delivers a decision about 1.0 ns after the edge.
     - serious
     - Change taken back; the input delay is 1.5 ns at both corners again.
     - ctrl_slack_fast in CI.
   * - D3
     - At ff the fastest strobe enable changes 0.66 ns after the falling
       edge, 0.10 ns after the delayed strobe ends (-0.02 ns with high
       passives), so a runt strobe could kick the plates as they sample.
     - minor
     - Change taken back. A strobe gated by clk_buf and its delayed copy
       would end on clk_buf's edge.
     - Not covered, since no delay chain remains.
   * - D4
     - At ss_cold with the chain the largest fine fraction grew from 0.72 to
       1.21 coarse LSB although the arrays had more time.
     - minor
     - Cause not found; change taken back.
     - Not covered.
   * - D5
     - 2.8 ns in the bridges at ff_hot leaves the arrays 0.99 ns, where the
       chip gives them about 2.9 ns; line error rose from 0.86 to 1.74 LSB.
     - minor
     - Change taken back; a later change should give each corner its routed
       delay.
     - adc_steps at ff_hot carries the ff_hot budget (fourth review, T5).

Fourth review
-------------

The strobe-delay change of the third review was replaced by plan v4: every
decision sets a bit latch beside its array's drivers, armed by a pointer from
a synchronous controller, so no logic lies between a decision and its switch.
One reviewer who had no part in it read the plan with the specification, the
earlier findings and the routed controller, by reading and calculation, before
it was built (T1 to T9). Once built, a second reviewer who had no part in the
build read the departures from the plan (three tie lines, the comparators'
output stage, twelve latches a fine SAR, the bench's controller delay) and ran
small decks of the comparators, the bit latch and the bench's clock chain, and
OpenSTA on the routed controller (V1 and V2).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Registers clocked by the comparators' ready signals race their own
       data at ss_cold, so every bit that differs from the one before is
       captured wrong.
     - serious
     - No clock is derived from a decision. A decision sets a bit latch
       (design/bitlatch.sch), armed by its pointer and set by the
       comparator's rail dp or dn, which return low in every reset.
     - adc_steps at tt, ss_cold and ff_hot with each corner's controller
       delay (line_typ, line_corners, line_mismatch); the bitlatch bench
       (bitlatch_delay, bitlatch_false_sets, bitlatch_missed_sets,
       bitlatch_clear_failures); ctrl_tb's pointer checks in every cycle
       (coarse_pointers, fine_pointers).
   * - T2
     - The decision path did not close in 6.25 ns at ss_cold with logic on
       it.
     - serious
     - Decision, bit latch and driver input, array settling and margin, with
       no logic between.
     - bitlatch_delay (0.27 ns at ss_cold against 0.4 ns), cmp_decision_coarse
       and cmp_decision_fine, adc_steps at ss_cold.
   * - T3
     - With two writers on one switch register, a late decision and the tie
       fallback can move the two halves of a bit opposite ways.
     - serious
     - One latch a direction with one registered clear; a latch whose partner
       has set ignores its own rail and force; a tied bit's pointer stays high
       one more cycle so that force and pointer overlap. Built with three tie
       lines a SAR (bit index mod 3), because one line would also force the
       next bit, whose pointer is high in that cycle, and two lines needed a
       half-cycle pulse whose XOR missed the budget
       (doc/notes/ctrl-tie-output-delay.md).
     - ctrl_tb with decisions early, 50 ps before the falling edge and never
       (decision_timing, coarse_ties, fine_ties); the bitlatch bench's
       inhibit and other-line cases; adc_steps' noiseless calibration, which
       holds exact ties, at every corner.
   * - T4
     - Decisions used as clocks make the flow delay every comparator input.
     - serious
     - The comparators are read only for the codes, as inputs against
       clk_bit's rising edge (0.1 to 1.6 ns) captured on the falling edge.
     - ctrl_slack_slow (the worse of ss_n40C_1v60 and ss_100C_1v60) and
       ctrl_slack_fast (the worse of ff_n40C_1v95 and ff_100C_1v95).
   * - T5
     - One d_cosim delay for every corner makes one corner optimistic.
     - serious
     - The co-simulated controller is clocked from clk_bit through a chain of
       the kit's standard cells, so its delay follows the corner. The budget
       at each corner (1.45, 2.8 and 1.0 ns at tt, ss_cold and ff_hot) is a
       constant of the configuration.
     - ctrl_routed_tt, ctrl_routed_ss_cold, ctrl_routed_ff_hot (ctrl_flow's
       latest output at the corner's Liberty at most the budget) and
       ctrl_bench_delay_tt, _ss_cold, _ff_hot (adc_steps' measured delay at
       least the budget).
   * - T6
     - A strobe enable launched on the falling edge reaches the clock-gate
       latch with 0.14 ns to spare at ss_n40C_1v60.
     - minor
     - Enables are launched on the rising edge and held by a latch in the
       core that is transparent only while clk_buf is low.
     - strobes_missing and strobes_extra at every corner (adc_steps counts
       every enabled cycle's strobe); ctrl_slack_slow, which times the
       enables to the next rising edge less 0.3 ns.
   * - T7
     - A tie was called harmless because the residue is near zero, but the
       force still moves a whole half weight.
     - minor
     - Reason corrected: the later decisions keep a margin of their own
       weight.
     - adc_steps' calibration conversions, which hold the ties.
   * - T8
     - The model-moving fault reran all nine model samples, and CI took
       43 minutes.
     - minor
     - The fault is aimed at the project row dnl_nominal, one model run at
       tt without mismatch.
     - CI's own time, stated in the README.
   * - T9
     - The SDC loaded every output with 5 fF.
     - minor
     - 32 fF on pointers, ties, enables and sequence outputs (200 um of
       met2/met3 and the latch inputs), 60 fF on the clears.
     - ctrl_routed_* and ctrl_slack_slow.
   * - V1
     - Routed, the input path from cmp_* to its flop is longer than the clock
       tree, so the controller reads the comparators before clk_bit falls
       (0.17 to 0.26 ns before at ff_100C_1v95, 0.85 to 1.08 ns at
       ss_n40C_1v60), while adc_steps reads them at its chain's clock, after
       the edge. A decision landing in between sets its latch while the
       controller records a tie and a 0, so the code is one weight below the
       array. At ss_cold that takes an input near 0.1 nV on sacmp_p, and at
       ff_hot it cannot happen.
     - minor
     - Taken up as W1 of the fifth review: each code bit is read from its up
       latch after its tie force.
     - ctrl_tb's late_decisions check (fifth review, W1).
   * - V2
     - The earliest-output bound of 0.4 ns was taken from the latest rising
       rail. The next bit's pointer rises on the falling edge that ends a
       strobe, and at ff_hot the loaded rails fall through half the supply
       only 0.55 ns (coarse) and 0.68 ns (fine) after it, so a pointer routed
       at 0.4 to 0.62 ns would set the next bit from the last decision. The
       routed controller's earliest output was 0.74 ns.
     - serious
     - The bound is 0.7 ns, in the SDC (every falling-edge output at least
       0.7 ns after the edge) and in the project row.
     - ctrl_routed_early_ff_hot (ctrl_flow's earliest output at
       ff_100C_1v95 at least 0.7 ns), rail_reset_ff_hot (adc_steps' latest
       rail falling through half the supply after the edge, at most 0.7 ns),
       ctrl_slack_fast.

Fifth review
------------

The timing landing met every binding row with the routed controller. Its review
read the core, the bit latch, the controller, the SDC, the benches, the pending
list and a fresh-clone CI run (W1 to W3). Plan v5 took them up, and one reviewer
who had no part in it read the specification, the draft and the as-built files,
by reading and calculation, and found W4 to W6 in the draft itself.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Routed, the controller samples cmp_* 0.85 to 1.08 ns before clk_bit
       falls at ss_n40C_1v60. A decision landing in that window sets its
       latch, so the array moves, while the code records a tie: an error of
       that bit's whole weight, up to half the full scale. This was V1 of the
       fourth review, now judged serious for the sparkle rate a wireline
       receiver sees.
     - serious
     - Every array-moving code bit is read from its up latch (c_rd, a_rd,
       b_rd, buffered in the bit latch cell with a matching dummy on qb) at a
       falling edge at least one cycle after its tie force and before the
       clear. Only the fine SARs' seventh decisions come from a comparator.
     - ctrl_tb's late_decisions check: every decision at a seeded time
       between the routed read deadline (1.08 ns before the falling edge) and
       the edge, with the controller's view of cmp_* delayed by 1.08 ns, and
       again with a quarter of the decisions never coming; each code bit must
       equal its latch at every bit of every SAR (ctrl_bench, failures 0).
       ctrl_flow prints how long before its reading edge a latch tap must be
       at the pin (rd_ahead_*).
   * - W2
     - CI took 64 minutes and 17,834 s of CPU time on 8 cores, about 2.5 hours
       on a 2-core machine against the 120-minute limit. Seven whole-converter
       runs were most of it, and model_agree's own started last.
     - serious
     - model_agreement comes from the tt run of adc_steps itself, which is now
       a command bench that also runs the model's block decks and the model on
       the same 12 inputs at tt without a sample. The whole-converter run was
       cut (W5). CI is held to a CPU budget.
     - CI's CPU time from ``/usr/bin/time``, stated in the README;
       ngspice's rusage of each lever, side by side, in
       doc/notes/adc-steps-run-time.md.
   * - W3
     - rail_reset_ff_hot was 0.67 ns against the 0.7 ns of the earliest routed
       output, and a change that widened sacmp_p's rail reset was neither
       committed nor run.
     - serious
     - sacmp_p's rail drivers are NAND gates of the latch nodes and the
       strobe, so a rail falls two stages after the strobe instead of four,
       with wider rail NMOS (doc/notes/rail-reset-race.md).
     - rail_reset_ff_hot and rail_off_ff_hot; see W6.
   * - W4
     - Reading only the up latches leaves no way to tell a 0 from a tie, so a
       conditional tie force is never raised: in the noiseless calibration at
       tt no coarse latch sets and the offset is about 250 LSB wrong.
     - serious
     - The tie force acts on every array-moving bit at the falling edge after
       its strobe, whatever the comparator did. The partner's inhibit leaves a
       set latch alone, and each pointer stays high until its bit's force has
       acted.
     - adc_steps' noiseless calibration at tt, which holds exact ties (line_typ,
       model_agreement); ctrl_tb with decisions early, 50 ps before the edge,
       late and never.
   * - W5
     - The levers named for CI's CPU time (the clock chain, a shared
       other-rail inverter, nrd and nrs) gave about 27 %, not the 40 % a
       whole-converter run needed.
     - serious
     - Each lever was measured side by side on the same window: the
       controller's clock chain of one delay buffer and two loaded inverters,
       which still tracks the corners, a bit latch of fewer devices with its
       tap, the coarse comparator's output stage gone, and nrd = nrs = 0.
     - adc_steps_cpu_time and ci_time in the README and signoff/pending.
   * - W6
     - No bench saw the rail race: adc_steps at ff_hot carries at least 1.0 ns
       of controller delay, so no pointer rises at the routed 0.7 ns. At the
       latch's thresholds the fine rails fell through 0.3 V at 0.76 ns while
       the earliest routed output reached half the supply at 0.74 ns.
     - serious
     - The race is stated at the latch's own thresholds: every rail below
       0.3 V at least 0.15 ns before the earliest pointer passes 0.4 V. A
       later earliest output (0.85 ns) cannot be routed within the ss_cold
       budget (doc/notes/ctrl-fall-hold.md), so the rails reset faster (W3).
     - bitlatch: a rail falling at ff_hot's measured slope against a pointer
       rising through half the supply 0.70 ns after the edge, counted in
       bitlatch_false_sets at every corner; rail_reset_ff_hot (adc_steps,
       every rail below 0.3 V at most 0.52 ns after the edge) and
       rail_off_ff_hot (the bit latch bench's own sacmp_p).

Once built, a second reviewer who had no part in the build read the
departures from the plan (the 15-device bit latch with its own-rail device on
the other rail, sacmp_p's NAND rail drivers, sacmp without its output stage,
the controller's read edges and setup fixes, the SDC, the bench's clock chain
and model_agreement from adc_steps) and ran small decks of sacmp_p with its
rail load (X1 and X2).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The routed controller of the first cut missed hold at
       ff_n40C_1v95 (slack_fast_ns -0.0001, then -0.016 on b_tie[0], which
       reached the pin 0.683 ns after the edge against the 0.70 ns of
       fall_hold), so ctrl_slack_fast failed and the rail race, stated against
       0.70 ns at ff_100C_1v95, did not hold at the cold fast corner.
     - serious
     - The falling-edge decodes read a falling-edge copy of the next cycle
       (cycle_ahead), the multiply takes two bits a cycle, and the kit's delay
       cells are kept out of synthesis; the routed controller then meets hold
       with 0.025 ns at ff_n40C_1v95 and 0.049 ns at ff_100C_1v95
       (doc/notes/ctrl-setup-misses.md, doc/notes/ctrl-fall-hold.md). The
       margin comes from the placement, not from a hold repair.
     - ctrl_slack_fast (the worse of both fast corners, so every output is at
       least 0.70 ns after the edge at both), ctrl_routed_early_ff_hot.
   * - X2
     - model_agreement gave the model the tt budget of 1.45 ns as its
       controller delay, while the adc_steps run it is compared with carries
       1.84 ns, so a fine array's window from its selection to its first
       strobe differed by about 0.4 ns between the two.
     - minor
     - The model of the agreement run takes the controller delay that the same
       adc_steps run measured (model_ctrl_delay_ns). The 12 codes of the model
       were the same with either delay.
     - model_agreement (adc_steps at tt).

What holds, by the reviewer's reading and decks: the charge a setting latch
dumps into the other rail (0.38 V at ff_hot) cannot set another latch, since
that rail stays a threshold below the rising one and no latch sets on a
falling rail; the bump leaves sacmp_p's output stage below its threshold; no
rail or output glitches in reset or at the strobe's rising edge; every read
edge falls after its bit's force and before its clear (coarse LSB forced at
falling edge 8, read at 9, cleared at 14; ping's bit 1 forced at 1, read at 2;
pong's forced at 4, read at 5); the 0.52 ns bound's arithmetic; and the bench's
controller delay is never earlier than the routed one at any corner.

Datasheet
---------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A calibration held while temperature or supply moves misses the SNDR
       and DNL limits; the datasheet did not say so.
     - minor
     - Datasheet and README: pulse rst_n after a move.
     - Not covered: no bench moves conditions after calibration.
