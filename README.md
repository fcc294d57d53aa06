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

Every figure names the `signoff` run that made it and whether it comes from the schematic,
an extracted layout or the model. Nothing is drawn or modelled yet, so every figure below is
from the schematic with estimated wire loads.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| line_typ, line_corners: worst distance from the best-fit line | 1.5 LSB at tt, 3 LSB | see below | | | adc_steps, schematic |
| full_scale | 1.9 to 2.1 Vpp | | | | adc_steps, schematic |
| power | 0.6 mW at tt | | | | adc_steps, schematic |
| amp_gain | 4 to 8 | | | | amp_gain, schematic |
| noise (estimate) | 450 µV rms at 85 °C | | | | noise, schematic |
| boot_startup | at least 0.95 | | | | boot_startup, schematic |

The model rows (sndr, dnl, the stretch rows, model_agreement) and the controller's rows
(ctrl_*) are not built yet and are listed in `signoff/pending`.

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
fine codes behind it. One adc_steps run at tt takes about 9 minutes of CPU time on one thread
(measured on this machine with the final cells; see the table of runs in the datasheet).

CI (`.ci/run`) installs the Python packages, builds everything, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells, their generators where the cell is regular, `adc_core.spice` |
| rtl/ | `sar_ctrl.sv` and its d_cosim wrapper |
| bench/ | ngspice testbenches and their post scripts |
| python/ | measurement code (line fit, sine fit, run readers), tested in tests/ |
| signoff/ | configuration, the copied limits, `pending` |
| doc/ | datasheet, design review, notes on design failures |
