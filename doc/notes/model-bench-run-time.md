# Model bench: CPU time of a sample

The model bench's budget is 3 minutes of CPU time a sample, block decks and model runs
together. The first block decks alone would have taken about 10 minutes: the weights deck
with a 20 ps step ceiling took 260 s, the amplifier curve at a 10 ps ceiling and reltol 1e-4
took 24 s a point pair (ten pairs), and the comparator ramp at 20 ps took 35 s.

## What was changed

| Deck | Change | CPU time at tt |
|---|---|---|
| weights | charge meters in place of the integral of the holder's current, 2 ns ceiling | 260 s to 13 to 18 s |
| amp_curve | 100 ps ceiling and reltol 1e-3, gain 0.8 % high against 10 ps and 1e-4 | 240 s to 37 to 42 s |
| cmp_trip | none in the end: at 100 ps and 50 ps the fine comparators' decisions flicker next to the trip point (doc/notes/model-cmp-trip-flicker.md) | 35 s |
| noise | the noise bench's deck with a 100 ps ceiling in its bias transient, terms within 0.2 % | 31 s to 19 to 22 s |
| boot_track | unchanged | 13 to 17 s |
| model runs | three sines of 4096 samples, 12,264 conversions for the transition levels | 5 s each, 15 to 17 s |

Two other attempts saved nothing: the ten amplifier points in one 506 ns transient took
51 s and read array a's gain up to 6 % low (the arrays kept charge from the pair before),
and altering DC level sources in place of `alterparam` and `reset` took 43 s, since the
time goes into the transients and not into reading the deck.

## Measured

Each step's CPU time (user plus system of its simulations) is written to `cpu.txt` in the
run's folder. `/usr/bin/time` of the whole `signoff sim` command gives the total.

| Run | Load | CPU time |
|---|---|---|
| `signoff sim signoff/schedinterp.toml model --corner tt --samples 0` | two other simulations of this project and other work, load average 3.7 to 3.9 | 148 s (the comparator deck still at 20 ps) |
| `signoff sim -j 2 signoff/schedinterp.toml model --corner tt --samples 3` | model_agree beside it, load average about 4 | 431 s for three samples; the steps of one sample add up to 150 to 164 s |
| the same at ss_cold | model_agree beside it, load average about 4 | 407 s for three samples |
| the same at ff_hot | one more simulation beside it | 387 s for three samples |
| `signoff sim signoff/schedinterp.toml model --corner tt --samples 0`, comparator deck at 100 ps | two other simulations of this project, load average 2.6 to 3.1 | 133 s |
| `signoff sim signoff/schedinterp.toml model_agree --corner tt --samples 0` | two or three other simulations | 809 s, of which adc_steps about 700 s |

The amplifier curve is the largest part. Its ten transients cost about 4 s each, most of
it the transient itself.

## With the coarse-stage deck

The coarse-stage deck (doc/notes/model-agreement-gain.md) took 37 s at a 200 ps step ceiling
and 14 s at 1 ns, with residues within 0.1 mV of each other, so it runs at 1 ns. The swing
part of the weights deck was dropped with it. In CI's whole run, with the other benches beside
it on 8 cores, the nine samples took 169 to 191 s each (sum of `cpu.txt`), and in the 30-seed
sweep with five samples side by side they took 136 to 192 s. Five of CI's nine samples are
above the 3 minutes, so the aim is not met under load; the amplifier curve (25 to 42 s) and the
comparator trip points (24 to 38 s) are the largest steps.
