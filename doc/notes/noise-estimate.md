# noise: input-referred noise estimate

## Method

ngspice has no periodic noise analysis and its devices make no noise in transient, so the `noise` bench is an estimate. It first runs a 28 ns transient of the sampler, the amplifier and a fine comparator, each loaded by its own array, to find where each clocked block sits while it tracks or integrates. It then holds the blocks at those points and runs `.noise` four times. The figure is

vin_rms = 2 · sqrt(sampler² + amp² + fine²)

where the factor of 2 covers what `.noise` cannot see (latch noise, kickback, reference and clock noise).

| Term | What is simulated | How it is referred to the input |
|---|---|---|
| sampler | `bootsw` in track with its `cdac6` load, 40 fF of wiring and the 50 Ω source | held top-plate charge over the measured plate capacitance, both sides |
| amp | `dynamp` with its drains held at the mid-ramp level, en high, inputs at 0.88 V | input density weighted by sin²(πfT)/(πfT)² for the measured integration time T, mean of two evaluations |
| fine | `sacmp_p` input pair and tail with its drains held at the mid-integration level, inputs at 0.72 V, plus the charge held on fine array a through its select switch | the same weighting for the comparator's integration time, divided by the measured gain A, mean of two evaluations |

A few points are not obvious from the deck:
- The boot capacitor's charge has no DC operating point, so for `.noise` a source holds it at the voltage the transient reaches in track (about 0.97 vdd). Every device of the cell stays in the circuit.
- The sampled noise is taken from the charge that passes the switch, not from the plate's voltage. The plate's voltage also carries the bottom-plate switches' wideband noise, which is never held, and integrating it gave about 260 µV a side instead of about 65 µV. With an ideal capacitor in place of the array the charge method gives kT/C to 0.1 %. With `cdac6` it gives about 6 % less, because the kit's switch models are quieter than 4kT/R in triode.
- Input densities are referred to the held plates. The bench's source resistors are shorted for `.noise`, because their pole at a few GHz would otherwise raise the referred density inside the comparator's band.
- The amplifier's detector latches, and a `.nodeset` leads the operating point to the untripped state. The deck stops if the tail is off at the hold point.
- The comparator's integration time runs from the drains' common mode rising through 50 mV to the cascode drains' common mode reaching 0.4 V. This is shorter than a window taken from the strobe, so the comparator term is pessimistic. The flicker noise of both integrators is kept down to 1 kHz.

## Results

Schematic, every corner at 85 °C (`signoff sim signoff/schedinterp.toml noise --corner C --at temp=85`). Figures in µV rms, differential.

| Corner | sampler | amp | fine | comparator alone | fine array kT/C | A | amp T (ns) | vin_rms |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 90 | 53 | 52 | 353 | 85 | 4.96 | 3.75 | 233 |
| ss, 1.62 V | 83 | 49 | 48 | 336 | 77 | 5.08 | 4.92 | 214 |
| ff, 1.98 V | 98 | 59 | 57 | 371 | 94 | 4.75 | 2.83 | 256 |

The limit is 450 µV. The ss corner comes out lowest because its high-capacitance models give larger arrays. A run takes about 26 s of CPU time, most of it in the transient.

The bench's own amplifier sequence is shorter than the one in `amp_gain` and drives the inputs at 0.88 V without the track switches, so its A and T differ from that bench by a few percent (4.96 against 5.03 at tt and 85 °C).

## Not covered

The latch's regeneration noise, charge injection and kickback, reference and supply noise, and sampling-clock jitter are left to the factor of 2. Mismatch samples are not run.
