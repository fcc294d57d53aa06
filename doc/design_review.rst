Design review findings
======================

The plan was reviewed once before any circuit was drawn, by reading and
calculation. Three cases were then read from the plan and the specification
alone, and a second review of the plan followed the first working
converter. Each finding is listed with the case that fails, how serious it is,
what was changed, and the test or run that now covers it. "Not yet covered"
names the part that will cover it when it is built.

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
     - Not yet covered: the model's dnl and gain_spread rows.
   * - R8
     - The settling window left out the controller's 1.5 ns, and a one-cycle
       multiply does not fit.
     - minor
     - Arrays settle in 1.6 ns, d_cosim carries the controller's output
       delay (2 ns since S2 below), and the multiply is shift and add over
       11 cycles.
     - adc_steps at every corner with the 2 ns delay. Not yet covered:
       ctrl_slack_slow.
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
       the sampler budget by a project row. Not yet covered: feeding it to the
       model.
   * - C2
     - The controller's slack was not tied to the 1 ns that the SAR loops
       assume, so a routed controller could leave the fine array 0.75 ns.
     - serious
     - Not yet built: ctrl_flow must constrain clk_bit's falling edge to every
       switch output to 1 ns at the slow corner, and the routed delays go
       into the bridges.
     - Not yet covered: ctrl_flow.
   * - C3
     - A plain vcm switch leaves a smaller pedestal than the bootstrapped one,
       so the gain is calibrated at another common mode.
     - serious
     - The vcm path is an identical bootstrapped switch, fed through 50 ohm
       like the input, since the held pedestal follows the source impedance.
     - adc_steps measures the coarse plates' common mode before evaluation in
       the calibration and the stepped samples, and the project row
       plate_cm_shift holds the difference within 10 mV (about 1.5 % of
       gain, from amp_gain's 5.96 at 0.85 V and 5.20 at 0.92 V). Not yet
       covered: the model's separate calibration and conversion gains.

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
       extracted amplifier at tt gave 0.976 to 1.026 (doc/notes/mismatch.md). Not yet covered: the
       model's nine-point curve, dnl and model_agree.
   * - S2
     - The controller was given 1 ns from clk_bit's falling edge to its
       outputs, but tree, clock-to-output and port buffer take 1.5 to 2.1 ns
       at the slow corner.
     - serious
     - The controller's budget is 2 ns, and adc_steps' bridges carry 2 ns at
       every corner.
     - adc_steps at tt, ss_cold and ff_hot with the 2 ns d_cosim delay.
       Not yet covered: ctrl_slack_slow with the 2 ns output constraint.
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
     - Not yet covered: the model bench.
   * - S5
     - A sine histogram of 4096 samples gives about five hits a code, so the
       dnl row would fail on counting alone.
     - minor
     - DNL comes from the 511 transition levels found by bisection with the
       noise draws frozen.
     - Not yet covered: the dnl row and the Python tests of transition-level
       DNL.
   * - S6
     - At 0.7 x 4.5 the rounding of a noiseless calibration can cost more
       than the 0.7 dB of the gain-spread stretch row.
     - minor
     - Left to the model's results; a residue that moves between the four
       calibration conversions is the first thing to try.
     - Not yet covered: gain_spread (stretch, printed).
