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
SARs, calibrates the denominator at start-up and forms the output code.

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

Every figure comes from CI's `signoff run signoff/schedinterp.toml` (or `signoff/dynamp.toml`
where it says so), and each agrees with `signoff sim signoff/schedinterp.toml BENCH --corner
CORNER`. The amplifier dynamp is drawn and extracted, and every bench that holds it simulates its
extracted netlist (capacitance only). Every other block is simulated from its schematic, with
estimated wire loads in `design/adc_core.spice` where the core joins them. The model's rows come
from the real-number model (doc/model.md), whose parameters the model bench measures with block
decks at the same corner and mismatch seed. The limits are the specification's. The rows from
amp_gain_max on are the project's own. The datasheet (doc/datasheet.md) has the same figures
with the converter's ports, timing and area.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| line_typ, line_corners: worst distance from the best-fit line (LSB) | 1.5 at tt, 3 at every corner | 0.59 | 0.48 | 0.86 | adc_steps | extracted amplifier, rest schematic |
| line_mismatch: the same at tt, three mismatch seeds (LSB) | 3 | 0.84, 0.59, 0.59 | | | adc_steps | extracted amplifier, rest schematic |
| full_scale (Vpp) | 1.9 to 2.1 | 2.019 | 2.049 | 1.987 | adc_steps | extracted amplifier, rest schematic |
| power (mW) | 0.6 at tt | 0.298 | 0.265 | 0.357 | adc_steps | extracted amplifier, rest schematic |
| amp_gain | 4 to 8 | 5.39 | 6.99 | 4.56 | amp_gain | extracted amplifier, cdac7 schematic |
| noise, estimate at 85 °C (µV rms) | 450 | 236 | 216 | 258 | noise | extracted amplifier, rest schematic |
| boot_startup | at least 0.95 | 1.000 | 1.000 | 1.000 | boot_startup | schematic |
| sndr: 4.9 MHz, -0.5 dBFS, three mismatch seeds (dB) | at least 50 (53 stretch) | 54.43 to 54.58 | 54.57 to 54.61 | 52.64 to 54.31 | model | model |
| dnl, three mismatch seeds (LSB) | 0.8 | 0.20 to 0.28 | 0.13 to 0.20 | 0.25 to 0.62 | model | model |
| gain_spread: SNDR change at 0.7 and 1.3 times the gain (dB) | 0.7, stretch | 0.14 to 0.49 | 0.03 to 0.38 | 0.26 to 0.69 | model | model |
| model_agreement: 12 stepped inputs (LSB) | 1 at tt | 1 | | | model_agree | model against extracted amplifier, rest schematic |
| ctrl_bench, ctrl_bench_checks: failures, checks | 0, at least 16 | 0, 24 | | | ctrl_tb | Icarus |
| ctrl_reset, ctrl_reset_checked: unknown outputs, bits watched | 0, at least 10 | 0, 112 | | | ctrl_reset | Icarus |
| ctrl_route, ctrl_slack_slow, ctrl_slack_fast (ns) | 0, at least 0, at least 0 | 0, -0.415 (missed), 0.227 | | | ctrl_flow | routed, sky130hd |
| amp_gain_max; at ss, -40 °C, 1.98 V (amp_gain_max_supply) | 7.3 | 5.39 | 6.99; 7.27 | 4.56 | amp_gain | extracted amplifier |
| amp_compression: gain at ±45 mV over gain at ±5 mV | 0.97 to 1.03 | 1.012 | 0.993 | 1.009 | amp_gain | extracted amplifier |
| dp_minus_dm: mean Dp - Dm | 16 to 32 | 22.6 | 27.8 | 20.5 | adc_steps | extracted amplifier, rest schematic |
| strobe_after_sample (ns) | at least 1 | 3.24 | 3.32 | 3.22 | adc_steps | extracted amplifier, rest schematic |
| plate_cm_shift: coarse plate common mode, conversions less calibration (mV) | ±10 | -1.3 | -0.8 | -2.1 | adc_steps | extracted amplifier, rest schematic |
| sampler_error: 4.9 MHz sine, rms after a sine fit (µV) | 300 | 28 | 144 | 64 | boot_track | schematic |
| boot_device_voltage: largest \|Vgs\|, \|Vgd\|, \|Vgb\|, \|Vds\| in bootsw (V) | 1.98 | 1.933 | 1.929; 2.139 at 1.98 V | 2.139, missed | boot_startup | schematic |
| cmp_decision_coarse, _fine: 0.5 mV input (ns) | 1.5 | 0.35, 0.46 | 0.67, 0.93 | | sacmp_decision | schematic |

In adc_steps the converter calibrates with -0.92 V at its pins, then converts 12 DC steps from
-0.92 to 0.94 V, among them a coarse boundary (0.5 V) and a bin centre (0.171875 V). The
controller's outputs reach the core 2 ns after the falling edge of clk_bit, the budget that the
plan gives its clock tree, flops and port buffers at the slow corner (the routed controller takes
longer, see below). At tt the codes are 23, 71, 124, 177,
220, 256, 300, 340, 383, 411, 454 and 494. Power counts every reference as a load, whether its
source supplies or sinks current. The noise figure is an estimate from `.noise` at representative
bias points plus kT/C, doubled for what `.noise` cannot see (see `bench/noise.sp`).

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
by a slow ramp, the sampler's error on boot_track's sine, and noise from `.noise`, which makes
the model's noise an estimate). It then prints the SNDR of a 4.9 MHz sine, the DNL from all 511
transition levels, and the SNDR change with the gain at 0.7 and 1.3 times its value. The 30-seed
sweep and the SNDR over frequency (`make model-sweep`) are in the datasheet: the SNDR stays
above 50 dB on all 90 seeds (lowest 52.36 dB at ff_hot) and the DNL below 0.8 LSB (largest
0.65), while the gain spread misses its 0.7 dB stretch row on 11 of the 90.

The controller's self-checking bench (ctrl_tb) runs it around the model through every reset
phase, gains from 4 to 8, 15 mV offsets, signals at the pins during calibration, clipped and
stuck calibrations and equal comparator outputs, and checks the reciprocal and the offset that
the calibration forms from the conversions it really made. Routed by the stock flow, the
controller meets routing and the fast corner, but its switch outputs take 2.41 ns at the slow
corner against the 2 ns that the arrays allow (doc/notes/ctrl-flow-timing.md). At the
converter's own ss_cold corner they take 2.66 ns, and adc_steps with that delay misses
line_corners, so this is the converter's main open fault (doc/notes/controller-delay-ss-cold.md).

### Run time of adc_steps

One adc_steps run is the longest simulation in CI, which runs it six times. CPU time is the
ngspice process's user time from `/usr/bin/time`, at tt.

| Deck | Alone on this 8-core machine | Beside four to seven other runs | Accepted / rejected time points |
|---|---|---|---|
| gear, 100 ps step ceiling, 1 ns controller delay | 776 s | 834 s | 44,584 / 8,225 |
| trapezoidal, device bypass, 200 ps step ceiling, 2 ns delay | 523 s | 428 s (1 ns delay) | 28,786 / 4,729 |

The six runs of the final deck side by side (three corners and three seeds, as in CI) each took
600 to 625 s by ngspice's own `rusage`. The aim of 6 minutes a run alone is not reached and is
listed in `signoff/pending`. Where the time goes is in `doc/notes/adc-steps-run-time.md`.

### Run time of CI

The whole `.ci/run` on a fresh clone on this 8-core machine, with ../shared beside it and an
empty HOME, took 2,599 s (43 minutes, wall time; 10,165 s of user CPU time), measured with
`/usr/bin/time`. For its first five minutes the last three runs of the model sweep shared the
machine. Of that, signoff's spec group of schedinterp took 1,526 s and its fault check 977 s,
because the model-moving fault reruns the model bench's nine samples (three corners, three
seeds) two at a time. The earlier CI, without the model and the controller's benches, took
927 s. CI is above the 30 minutes it aims at, which is listed in `signoff/pending`.

## Sign-off

The project needs the `signoff` command (see `signoff help`). It has two configurations.
`signoff/schedinterp.toml` (kind models) runs every bench of the converter at the three corners
of the locked limits, with the drawn amplifier extracted, and judges each figure.
`signoff/dynamp.toml` (kind analog) checks the drawn amplifier's DRC and LVS and runs amp_gain on
its extraction. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay open
the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists each open row with its figure and
reason.

Four faults are planted, each a patch that the fault check applies to a copy:

| Fault | Configuration | Must fail |
|---|---|---|
| the gates of the fine comparator's input pair exchanged in `sacmp_p` | schedinterp | cmp_wrong_decisions (sacmp_decision) |
| the shift capacitor of `cdac6` drawn as two units, a circuit slip that moves a figure of the model | schedinterp | dnl (the model bench) |
| the two shift units exchanged in `rtl/sar_ctrl.sv` | schedinterp | ctrl_bench (ctrl_tb) |
| one drain column of the amplifier's input pair landed on the other side's drain in `layout/dynamp.tcl` | dynamp | LVS |

With the shift capacitor fault applied, CI's fault check gave a DNL of 1.07 to 1.35 LSB over the
model bench's nine samples, against 0.13 to 0.62 LSB without it. The sacmp_p fault replaces an earlier one on dynamp's
schematic (fine array b wired with its outputs exchanged), which no longer moved amp_gain once the
extracted amplifier stood in.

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
at tt without mismatch and prints its figures, then every output code with the raw coarse and
fine codes behind it.

CI (`.ci/run`) installs the Python packages, builds everything, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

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
