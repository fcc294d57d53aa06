# sacmp: an undecided strobe read as a decision after the reset

## Symptom

The controller now reads cmp_p and cmp_n on the falling edge of its own clock, which reaches its flops 1.9 ns (tt) to 2.8 ns (ss_cold) after clk_bit falls at the pin. With the earlier NOR set-reset latch, `sacmp` was strobed on exactly equal inputs at ss_cold (a scratch deck with both inputs at 0.88 V and 45 fF on each rail). At the falling edge the StrongARM was still undecided: both rails sat at 0.40 V and both outputs at 0.75 V. Once the reset pulled both rails low, the latch resolved on its own, and 1.9 ns later it read outp = 1.62 V, outn = 0. The controller would have taken this as a decision and sent no tie force, while neither bit latch had been set, so the bit's weight would have stayed in its reset position.

## Cause

A cross-coupled NOR (or NAND) latch has no stable state with both outputs equal once both set inputs are released. It keeps a decision through the reset, but an undecided strobe leaves it at its metastable point, and the reset lets it fall either way. The old controller read it 10 ps after the falling edge, before that happened. The exact ties of the noiseless calibration make this case routine at ss_cold.

## Fix

Both comparators now have an output stage in place of the latch. For each side a set node is pulled low by that side's rail (1 um NMOS) and pulled high while clk is high through two series PMOS, one gated by the inverted strobe and one by the same rail. An inverter drives the output. At the start of each strobe both set nodes are cleared, a rail that rises sets its side, and while clk is low both nodes float and keep what they hold. An undecided strobe therefore reads as outp = outn until the next strobe starts, which is after every read of the controller (at most 2.825 ns after the falling edge). A rail that only gets part-way up keeps its clear PMOS on, so a symmetric tie gives equal outputs.

`sacmp` needs its own strobe inverter for the clear (2 devices). `sacmp_p` uses its existing `clkb`. The output stage has 10 devices a comparator, against 8 for the latch.

| sacmp_decision, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay_n_ns, NOR latch | 0.549 | 0.797 | 0.423 |
| delay_n_ns, output stage | 0.426 | 0.606 | 0.333 |
| delay_p_ns, NAND latch | 0.577 | 0.936 | 0.462 |
| delay_p_ns, output stage | 0.588 | 0.963 | 0.467 |

Both columns have the rails loaded as in adc_core (twelve bit latches and 25 fF). The planted fault `tests/faults/fine_pair_gates_swapped.patch` still applies and still gives wrong_decisions = 2 at tt.

The fine comparator's offset sigma in mismatch/mismatch.toml's cmp_offset bench moved from 4.03 mV to 4.82 mV (30 samples at tt). This is a new draw, not the output stage. The extra devices in `sacmp` shift the order of the mismatch draws that `sacmp_p` gets. With the old NAND latch in `sacmp_p` and the new `sacmp`, the same draws gave 4.70 mV, and no sample moved by more than one 0.5 mV step of the ramp.
