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

Every figure comes from `signoff sim signoff/schedinterp.toml BENCH --corner CORNER` on the
schematic with estimated wire loads (nothing is drawn or modelled yet). The limits are the
specification's; the last four rows are the project's own.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| line_typ, line_corners: worst distance from the best-fit line | 1.5 LSB at tt, 3 LSB at every corner | 0.56 | 0.61 | 0.72 | adc_steps |
| full_scale | 1.9 to 2.1 Vpp | 2.029 | 2.053 | 1.994 | adc_steps |
| power | 0.6 mW at tt | 0.277 | 0.237 | 0.340 | adc_steps |
| amp_gain | 4 to 8 | 5.61 | 7.01 | 4.84 | amp_gain |
| noise, estimate at 85 °C | 450 µV rms | 233 | 214 | 256 | noise |
| boot_startup | at least 0.95 | 1.000 | 1.000 | 1.000 | boot_startup |
| dp_minus_dm: mean Dp - Dm | 16 to 32 | 23.4 | 28.1 | 21.6 | adc_steps |
| strobe_after_sample | at least 1 ns | 3.24 | 3.33 | 3.22 | adc_steps |
| plate_cm_shift: coarse plate common mode, conversions less calibration | ±10 mV | -1.5 | -1.1 | -2.3 | adc_steps |
| sampler_error: 4.9 MHz sine, rms after a sine fit | 300 µV | 25 | 32 | 149 | boot_track |
| cmp_decision_coarse, _fine: 0.5 mV input | 1.5 ns | 0.46, 0.57 | 0.67, 0.93 | 0.35, 0.46 | sacmp_decision |

In adc_steps the converter calibrates with -0.92 V at its pins, then converts 12 DC steps from
-0.92 to 0.94 V, among them a coarse boundary (0.5 V) and a bin centre (0.171875 V). At tt the
codes are 24, 72, 125, 177, 221, 256, 300, 340, 383, 410, 453 and 493. The noise figure is an
estimate from `.noise` at representative bias points plus kT/C, doubled for what `.noise`
cannot see (see `bench/noise.sp`).

The model rows (sndr, dnl, the stretch rows, model_agreement) and the controller's rows
(ctrl_*) are not built yet and are listed in `signoff/pending` with everything else that is open.

## Sign-off

The project needs the `signoff` command (see `signoff help`). It runs every bench of
`signoff/schedinterp.toml` at the three corners of the locked limits and judges each figure.
Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay open the verdict
is `SIGNOFF OPEN`, and `signoff/pending` lists each open row with its figure and reason.

## Getting started

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice with d_cosim and Icarus
Verilog's libvvp, xschem, Icarus Verilog and `signoff`. Two commands do the rest:

```
make converter-tt   # netlists, controller, then the whole converter at tt: figures and codes
make test           # the tests of the measurement code
```

`make converter-tt` builds the xschem netlists and the controller, runs `adc_steps` at tt and
prints its line error, full scale and power, then every output code with the raw coarse and
fine codes behind it. One adc_steps run at tt took 19 to 23 minutes of CPU time on one thread
(the ngspice process's CPU time read at the end of two runs on this 8-core machine, with three
to five other simulations running), above the 15 minutes the plan allows.

CI (`.ci/run`) installs the Python packages, builds everything, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. On a fresh
clone on this 8-core machine the whole of it took 23 minutes and ended in `SIGNOFF OPEN`,
with the three adc_steps corners running side by side.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells, their generators where the cell is regular, `adc_core.spice` |
| rtl/ | `sar_ctrl.sv` and its d_cosim wrapper |
| bench/ | ngspice testbenches and their post scripts |
| python/ | measurement code (line fit, sine fit, run readers), tested in tests/ |
| signoff/ | configuration, the copied limits, `pending` |
| doc/ | datasheet, design review, notes on design failures |
