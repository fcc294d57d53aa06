# schedinterp

schedinterp is a 9-bit, 10 MS/s pipelined-SAR ADC hard macro for SKY130, the receive-path
converter of a wireline PHY. It is fully differential, runs from 1.62 to 1.98 V over
-40 to 85 °C and converts a 2 Vpp differential input about a 0.9 V common mode.

A 6-bit coarse SAR resolves the sampled input on its own capacitor array. The residue is
then shifted by +½ and by -½ coarse LSB, and one open-loop dynamic amplifier amplifies each
copy into its own 7-bit fine SAR. Both fine codes carry the same amplifier gain, so their
mean over their difference is the residue as a fraction of a coarse LSB and the inter-stage
gain cancels. This is the digital interpolation of *A 0.5-to-1 V 9-bit 15-to-90 MS/s
Digitally Interpolated Pipelined-SAR ADC Using Dynamic Amplifier* (Lin, Xu, Miyahara,
Matsuzawa), Section II.A, equation (1). One SystemVerilog controller sequences the three
SARs, calibrates the denominator at start-up (and again on each reset, which the user pulses
after the temperature or supply has moved) and forms the output code.

```
 vcm ──50 Ω──────────┐ (calibration copy)
 inp ──► bootsw ─────┴► top_p ┌──────────────┐       ┌────────┐ fa ┌────────────┐
 inn ──► bootsw ───────► top_n │ cdac6 (P, N) ├──┬───►│ dynamp ├───►│ cdac7 a P,N├──► sacmp_p (fine a)
        ▲ smp, smp_cal          │ 64 x 16 fF   │  │    │ + CMD  │ fb ┌────────────┐
        │                       └──────▲───────┘  │    └───▲────┴───►│ cdac7 b P,N├──► sacmp_p (fine b)
        │                              │          └──► sacmp (coarse)└─────▲──────┘
 vrefp, vrefn ─────────────────────────┴──────── vrefa (amplifier) ──┘      │
 clk_bit, clk_smp, rst_n ──► sar_ctrl ◄── decisions ─── switch controls ────┘
                                 └──► dout[8:0], dvalid, cal_busy, cal_error
```

## Results

Every figure comes from `.ci/run` on a fresh clone of commit 90cf54e, through its `signoff run
signoff/schedinterp.toml` (or `signoff/dynamp.toml` where it says so). The amplifier dynamp is drawn and extracted, and every bench that holds it simulates its
extracted netlist (capacitance only). Every other block is simulated from its schematic, with
estimated wire loads in `design/adc_core.spice` where the core joins them. The model's rows come
from the real-number model (doc/model.md), whose parameters the model bench measures with block
decks at the same corner and mismatch seed. The limits are the specification's. dnl_nominal and the rows from
amp_gain_max on are the project's own. The datasheet (doc/datasheet.md) has the same figures
with the converter's ports, timing and area.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| line_typ, line_corners: worst distance from the best-fit line (LSB) | 1.5 at tt, 3 at every corner | 0.74 | 0.40 | 0.86 | adc_steps | extracted amplifier, rest schematic |
| line_mismatch: the same at tt, three mismatch seeds (LSB) | 3 | 0.74, 0.65, 0.98 | | | adc_steps | extracted amplifier, rest schematic |
| full_scale (Vpp) | 1.9 to 2.1 | 2.018 | 2.046 | 1.987 | adc_steps | extracted amplifier, rest schematic |
| power (mW) | 0.6 at tt | 0.418 | 0.355 | 0.513 | adc_steps | extracted amplifier, rest schematic |
| amp_gain | 4 to 8 | 5.39 | 6.99 | 4.56 | amp_gain | extracted amplifier, cdac7 schematic |
| noise, estimate at 85 °C (µV rms) | 450 | 237 | 217 | 259 | noise | extracted amplifier, rest schematic |
| boot_startup | at least 0.95 | 1.000 | 1.000 | 1.000 | boot_startup | schematic |
| sndr: 4.9 MHz, -0.5 dBFS, three mismatch seeds (dB) | at least 50 (53 stretch) | 53.75 to 54.42 | 54.33 to 54.51 | 53.66 to 54.41 | model | model |
| dnl, three mismatch seeds (LSB) | 0.8 | 0.23 to 0.53 | 0.13 to 0.26 | 0.20 to 0.58 | model | model |
| dnl_nominal: tt without mismatch (LSB) | 0.8 | 0.29 | | | model | model |
| gain_spread: SNDR change at 0.7 and 1.3 times the gain (dB) | 0.7, stretch | 0.25 to 0.90 (missed at seed 1) | 0.14 to 0.43 | 0.22 to 0.80 (missed at seed 3) | model | model |
| model_agreement: 12 stepped inputs of the same run (LSB) | 1 at tt | 1 | | | adc_steps | model against extracted amplifier, rest schematic |
| ctrl_bench, ctrl_bench_checks: failures, checks | 0, at least 16 | 0, 31 | | | ctrl_tb | Icarus |
| ctrl_reset, ctrl_reset_checked: unknown outputs, bits watched | 0, at least 10 | 0, 72 | | | ctrl_reset | Icarus |
| ctrl_route, ctrl_slack_slow, ctrl_slack_fast (ns) | 0, at least 0, at least 0 | 0, 0.065, 0.025 | | | ctrl_flow | routed, sky130hd |
| amp_gain_max; at ss, -40 °C, 1.98 V (amp_gain_max_supply) | 7.3 | 5.39 | 6.99; 7.27 | 4.56 | amp_gain | extracted amplifier |
| amp_compression: gain at ±45 mV over gain at ±5 mV | 0.97 to 1.03 | 1.012 | 0.993 | 1.009 | amp_gain | extracted amplifier |
| dp_minus_dm: mean Dp - Dm | 16 to 32 | 22.9 | 28.3 | 20.1 | adc_steps | extracted amplifier, rest schematic |
| strobe_after_sample (ns) | at least 1 | 3.23 | 3.31 | 3.21 | adc_steps | extracted amplifier, rest schematic |
| plate_cm_shift: coarse plate common mode, conversions less calibration (mV) | ±10 | -1.3 | -0.8 | -2.3 | adc_steps | extracted amplifier, rest schematic |
| sampler_error: 4.9 MHz sine, rms after a sine fit (µV) | 300 | 31 | 47 | 25 | boot_track | schematic |
| boot_device_voltage: largest \|Vgs\|, \|Vgd\|, \|Vgb\|, \|Vds\| in bootsw (V) | 1.98 | 1.935 | 1.948; 2.142 at 1.98 V | 2.134, missed | boot_startup | schematic |
| cmp_decision_coarse, _fine: 0.5 mV input, to the rising rail (coarse) and the output stage (fine) (ns) | 1.5 | 0.30, 0.54 | 0.40, 0.89 | 0.24, 0.43 | sacmp_decision | schematic |
| bitlatch_delay: comparator rail to switch driver input (ns) | 0.4 | 0.22 | 0.32 | 0.17 | bitlatch | schematic |
| bitlatch_false_sets (with the rail race), _missed_sets, _clear_failures | 0 | 0 | 0 | 0 | bitlatch | schematic |
| strobes_missing, strobes_extra (461 enabled strobes) | 0 | 0, 0 | 0, 0 | 0, 0 | adc_steps | schematic |
| ctrl_bench_delay_*: controller delay that adc_steps carries (ns) | at least 1.45, 2.8, 1.0 | 1.84 | 2.90 | 1.45 | adc_steps | kit's standard cells |
| ctrl_routed_*: latest routed controller output at the corner's Liberty (ns) | at most 1.45, 2.8, 1.0 | 1.38 | 2.73 | 0.97 | ctrl_flow | routed, sky130hd |
| ctrl_routed_early_ff_hot: earliest routed output (ns) | at least 0.7 | | | 0.75 | ctrl_flow | routed, sky130hd |
| rail_reset_ff_hot; rail_off_ff_hot: latest rail below 0.3 V after the edge, in adc_steps; in the bit latch bench (ns) | at most 0.52 | | | 0.48; 0.36 | adc_steps; bitlatch | schematic |
| late_decision_ff_hot: latest rail rise after clk_bit falls (ns) | 0.25 | | | -2.58 | adc_steps | schematic |

In adc_steps the converter calibrates with -0.92 V at its pins, then converts 12 DC steps from
-0.92 to 0.94 V, among them a coarse boundary (0.5 V) and a bin centre (0.171875 V). At tt the
codes are 23, 71, 124, 176, 220, 256, 300, 340, 383, 411, 454 and 494. Power counts every
reference as a load, whether its source supplies or sinks current. The noise figure is an
estimate from `.noise` at representative bias points plus kT/C, doubled for what `.noise` cannot
see (see `bench/noise.sp`).

Every comparator decision sets a bit latch beside its array's switch drivers (design/bitlatch.sch,
12 for the coarse arrays and 12 for each fine SAR), so no logic lies between a decision and its
switch. The controller arms a latch with its bit pointer a cycle ahead, and at the falling edge
after each strobe it forces that bit's 0 side, whatever the comparator did. A latch already set
blocks its partner, so the force acts only where no rail has risen and every bit ends with
exactly one latch set. The controller then reads the code from the up latch of every bit that
moves an array, through a buffered tap in the latch cell, a cycle after the force and before the
clear, so code and array agree by construction. Only each fine SAR's seventh decision, which
moves nothing, is read from its comparator's output stage, and the coarse comparator has none.
Everything the controller drives moves on a clock edge. In adc_steps the co-simulated controller
is clocked from clk_bit through a short chain of the kit's standard cells, so its outputs reach
the core later at ss_cold than at tt, as the routed logic does. The project holds the controller
to an output budget at each corner (1.45 ns at tt, 2.8 ns at ss_cold, 1.0 ns at ff_hot, after
clk_bit falls at the pin): ctrl_flow's routed arrivals at the corner's Liberty must be at most
the budget, and the delay that adc_steps carries at least the budget, so the bench is never more
optimistic than the logic about a late output.

When clk_bit falls, each comparator's rails reset while the next bit's pointer rises. The
earliest routed output may come 0.70 ns after the edge at ff_hot, so every rail must be below
0.3 V, where the latch's set device is off, by 0.52 ns: 0.15 ns before that pointer passes the
latch's 0.4 V. The comparators' rail drivers are sized for it (doc/notes/rail-reset-race.md),
adc_steps measures every rail at ff_hot (rail_reset_ff_hot), and the bit latch bench runs the race
itself with a rail falling at ff_hot's measured slope against a pointer at 0.70 ns.

The drawn amplifier, in its own configuration `signoff/dynamp.toml`, passes DRC (the kit's
KLayout deck and Magic's full rules) and LVS, and covers 3020 µm² (`dynamp.area_um2`, 42.8 by
70.6 µm). Its picture and floorplan are in `doc/notes/dynamp-layout.md`. Its amp_gain row is met
on the extracted amplifier but stays open in that configuration, because the bench's load, cdac7,
is not drawn yet.

The crossings of the specification's ranges (ss at -40 °C and 1.98 V, ff at 85 °C and 1.62 V,
and each process with the passives at the opposite extreme) were run once with `make crossings`
and are in `doc/notes/crossings.md`. The mismatch spread of the blocks (comparator and amplifier
offsets, array weights) comes from `make mismatch` and is in `doc/notes/mismatch.md`.

The real-number model (`model/`, described in doc/model.md) is the controller's own RTL in
Icarus with every analog block replaced by its equation. The model bench measures the
parameters at each corner and seed with short block decks (array weights by charge, the coarse
stage's residues, the amplifier's nine-point curve at two common modes, comparator trip points
by a slow ramp, the comparators' decision delay, each array's step response with its drivers,
the sampler's error on boot_track's sine, and noise from `.noise`, which makes the model's noise
an estimate). Each bit latch of the model sets after the measured decision delay, and each array
carries the settling error left at the next strobe. It then prints the SNDR of a 4.9 MHz sine,
the DNL from all 511 transition levels, and the SNDR change with the gain at 0.7 and 1.3 times
its value. The 30-seed sweep and the SNDR over frequency (`make model-sweep`, run once with the
model before the bit latches) are in the datasheet: the SNDR stayed above 50 dB on all 90 seeds
(lowest 52.36 dB at ff_hot) and the DNL below 0.8 LSB (largest 0.65), while the gain spread
missed its 0.7 dB stretch row on 11 of the 90.

The controller's self-checking bench (ctrl_tb) runs it around the model through every reset
phase, gains from 4 to 8, 15 mV offsets, signals at the pins during calibration, clipped and
stuck calibrations and equal comparator outputs, and checks the reciprocal and the offset that
the calibration forms from the conversions it really made. It also checks the pointers, clears
and tie forces in every cycle, with decisions that arrive early, 50 ps before the falling edge
and never. Its late_decisions check lands every decision between the routed controller's read
deadline for a comparator (1.08 ns before the falling edge at ss_n40C_1v60) and the edge, at
every bit of every SAR, with the controller's view of the comparators delayed by that much, and
requires each code bit to equal its latch. Routed by the stock flow
(doc/notes/ctrl-flow-timing.md) and timed at the converter's own Liberty corners, the controller
meets routing and both slack rows (0.065 ns of setup slack at ss_n40C_1v60, 0.025 ns of hold
slack at ff_n40C_1v95, a thin margin that comes from the placement, see
doc/notes/ctrl-fall-hold.md), and its latest output arrives 1.38 ns, 2.73 ns and 0.97 ns after
clk_bit falls at tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95.

### Run time of adc_steps

One adc_steps run is the longest simulation in CI, which runs it six times (three corners and
three mismatch seeds at tt). The run at tt without a seed also runs the model's block decks and
the model on the same 12 inputs for model_agreement (109 s of CPU time in CI). CPU time is the
user and system time of ngspice, from the bench's `cpu.txt` or `/usr/bin/time`.

| Deck | CPU time, its only run on this 8-core machine | CPU time beside other runs | Accepted / rejected time points at tt |
|---|---|---|---|
| bit latches of 14 devices, clock chain of five standard cells (commit bbae54f) | 952 s | 2,014 to 2,147 s (CI, up to eight at once) | 37,576 / 10,249 |
| 15-device bit latch with its read tap, clock chain of one delay buffer and two inverters, no coarse output stage | 755 s | 825 to 927 s (CI, four at once) | 33,612 / 7,883 |

The shorter clock chain is most of the cut (25 % fewer iterations in the same window); the
latch, the coarse comparator's output stage and the drain and source resistances add little
(doc/notes/adc-steps-run-time.md). The run is 21 % shorter than before on the same machine. The
same deck took 60 % more CPU time with the machine full than as its only run, so CI runs at most
four simulations at once.

### Run time of CI

The whole `.ci/run` on a fresh clone of commit c6e13d8 on this 8-core machine, with ../shared
beside it, an empty HOME and nothing else running, took 1,996 s (33.3 minutes, wall time) and
7,493 s of CPU time (7,425 s user and 68 s system), measured with `/usr/bin/time`, and ended with
both configurations SIGNOFF OPEN and exit 0. Of the CPU time, the six adc_steps runs took 4,577 s
(709 to 790 s each), the ten model runs 1,287 s (114 to 145 s each), and the routed flow 635 s. The
fault check took 152 s of wall time. On a 2-core machine the same CPU time is about 63 minutes,
inside CI's 120. The flow starts after the simulations and then runs for about 6 minutes, so the
wall time on 8 cores is above the 30 minutes that CI aims at, which is listed in
`signoff/pending`. Its line, full-scale, power, gain, noise, SNDR, DNL, slack and routed-delay
figures, the ones compared, equal those of the run of 90cf54e that the tables above come from.

## Sign-off

The project needs the `signoff` command (see `signoff help`). It has two configurations.
`signoff/schedinterp.toml` (kind models) runs every bench of the converter at the three corners
of the locked limits, with the drawn amplifier extracted, and judges each figure.
`signoff/dynamp.toml` (kind analog) checks the drawn amplifier's DRC and LVS and runs amp_gain on
its extraction. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay open
the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists each open row with its figure and
reason.

Four faults are planted, each a patch that the fault check applies to a copy. CI's run of commit
90cf54e caught all three of schedinterp's and dynamp's one:

| Fault | Configuration | Must fail |
|---|---|---|
| the gates of the fine comparator's input pair exchanged in `sacmp_p` | schedinterp | cmp_wrong_decisions (sacmp_decision) |
| the shift capacitor of `cdac6` drawn as two units, a circuit slip that moves a figure of the model | schedinterp | dnl_nominal (the model bench at tt without mismatch) |
| the two shift units exchanged in `rtl/sar_ctrl.sv` | schedinterp | ctrl_bench (ctrl_tb) |
| one drain column of the amplifier's input pair landed on the other side's drain in `layout/dynamp.tcl` | dynamp | LVS |

With the shift capacitor fault applied, the model bench at tt without mismatch gave a DNL of
1.10 LSB against 0.29 LSB without it in an earlier run (`signoff sim signoff/schedinterp.toml model --corner tt
--samples 0` on a patched copy). The fault is aimed at that one run rather than at the nine
samples of the dnl row, which it also moves (1.07 to 1.35 LSB in an earlier CI run). The
sacmp_p fault replaces an earlier one on dynamp's schematic (fine array b wired with its outputs
exchanged), which no longer moved amp_gain once the extracted amplifier stood in.

## Getting started

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice with d_cosim and Icarus
Verilog's libvvp, xschem, Magic, KLayout's Python module, Icarus Verilog and `signoff`. These
commands do the rest:

```
make converter-tt   # netlists, layout, controller, then the whole converter at tt: figures and codes
make test           # the tests of the measurement code
make layout         # build/gds/dynamp.gds from layout/dynamp.tcl
make layout-png     # doc/dynamp_layout.png from the built GDS
make crossings      # each block's shortest bench at the four crossings, outside CI
make mismatch       # seeded offset and weight spread of the blocks at tt, outside CI
make model          # the real-number model in Icarus (build/model/adc_model_tb.vvp)
make model-sweep    # the model over 30 mismatch seeds at each corner and over frequency, outside CI
make ctrl-tb        # the controller's self-checking bench around the model
make ctrl-reset     # the controller's reset test
make flow           # the controller through the stock OpenROAD flow, with its timing
make datasheet-plots  # doc/*.png from the last whole signoff run
```

`make converter-tt` builds the xschem netlists, the layout and the controller, runs `adc_steps`
at tt without mismatch (on a fresh clone of commit 4d11b82 with an empty HOME it took 12.8 minutes
and 767 s of CPU time and exited 0), prints its figures and then every output code with
the raw coarse and fine codes behind it. It is a designer's run, not a sign-off: it fails only
when the simulation or its post script does. `signoff sim`, which it calls, also judges rows that
hold other corners and then exits 1, which the target ignores (listed in `signoff/pending` as
sim_row_corners).

CI (`.ci/run`) installs the Python packages, builds everything, runs `make test`, then
`signoff run` on each configuration in `signoff/` with at most four simulations at once, and
prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells, `adc_core.spice` |
| layout/ | Magic Tcl script of the drawn amplifier, and the script that draws its picture |
| rtl/ | `sar_ctrl.sv`, `fine_sar.sv` and the d_cosim wrapper |
| model/ | the real-number model and its testbench (doc/model.md) |
| bench/ | ngspice testbenches, the model's block decks and command benches, the controller's benches |
| flow/ | the controller's OpenROAD configuration, constraints and its one script |
| python/ | measurement code (line fit, sine fit, SNDR, DNL and INL, model parameters, run readers), tested in tests/; the datasheet's plot script |
| signoff/ | configurations, the copied limits, `pending` |
| crossings/, mismatch/, sweep/ | configurations run outside CI |
| doc/ | datasheet, model, design review, notes on the design and its failures, plots |
