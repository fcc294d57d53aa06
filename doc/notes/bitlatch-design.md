# bitlatch: the bit latch beside the array drivers

Each decision of the coarse and both fine SARs has two bit latches, one for each direction, 36 in all. A latch is a set node x with a stack of NMOS to ground and a weak PMOS keeper, followed by an inverter that drives q and a second inverter that drives qb from q. From x down, the stack is the pointer, then either the own rail in series with the inverted other rail or the tie force, then the partner's inhibit. A clear NMOS pulls q low, and the keeper then lifts x. q and qb go straight to the switch drivers of the arrays, as the core's wiring table in the interface gives. The cell has 14 devices.

| Port | Function |
|---|---|
| ptr | bit pointer from the controller, high from the falling edge before the strobe to the one after it |
| own | comparator rail of this direction (dp for up latches, dn for down latches) |
| other | the other rail; a latch sets only while it is low |
| frc | tie force, down latches only; up latches tie it to vss |
| inh_b | the partner latch's qb, low once the partner is set |
| clr | clears the latch while high |
| q, qb | to the switch drivers, 10 fF of wire estimated on each |

## Sizing

A rail part-way up is the hazard. In a noiseless tie both rails rise together and can stop anywhere between the rails. The other rail is therefore inverted with a weak PMOS (0.42 um) and an lvt NMOS (0.84 um), so its threshold is low, and the own-rail NMOS is lvt too, so that a decision starts the set early on the rising rail. A scratch deck held both rails of the first cut at levels from 0.2 to 1.0 of the supply with the pointer high, and q stayed below 0.06 V at every level and corner; the bitlatch bench ramps both rails slowly through every level for the final cell.

The first version pulled qb itself down through the stack, with qb loaded by the switch input and its wire. That took 0.50 ns from the rail to q at ss_cold (scratch deck, real `sacmp` rails), because the four-high stack had to discharge the full output load before q could rise. With the stack on the small node x and separate drivers for q (3 um PMOS) and qb (2 um NMOS), the same deck gave 0.27 ns.

A 1 um clear NMOS did not clear a set latch at tt and ff_hot: the 3 um PMOS of the q driver held q high. The clear is 2 um, which clears at every corner in 60 to 65 ps (1.2 um was the smallest that worked).

The pointer sits next to x so that no rail or force can share charge with x while the pointer is low (doc/notes/bitlatch-charge-sharing.md).

## Results

`signoff sim signoff/schedinterp.toml bitlatch --corner C`, schematic. The bench holds the coarse stage's twelve latches wired as in adc_core, loaded by both cdac6 arrays and the wire estimates, with the rails from inverters sized as the comparators' rail inverters. delay_ns is the later of q and qb at the switch input, from the own rail crossing half the supply.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay_ns | 0.184 | 0.275 | 0.139 |
| false_sets | 0 | 0 | 0 |
| missed_sets | 0 | 0 | 0 |
| clear_failures | 0 | 0 | 0 |

Every pointer pulses once during the first clear, as in a conversion. The no-set cases are then the rails and both tie forces with the pointer low, both rails rising together slowly through every level and held at two levels with the pointer high, the partner's tie force and own rail after the partner has set, and the wrong-parity tie force. With a real `sacmp` driving the rails (scratch deck, 0.5 mV input, first cut of the stack) the delay at ss_cold was 0.27 ns against the bench's 0.25 ns for the same cell, because the StrongARM's output falls more slowly than the bench's 100 ps edge.

Each comparator rail now drives twelve latch inputs (about 14 to 19 fF) and 25 fF of wire. The rail inverters of `sacmp` and `sacmp_p` are 4 um PMOS and 1 um NMOS, and `sacmp_p`'s first inverter has a 2 um NMOS. sacmp_decision gives the strobe-to-rail delay as rail_n_ns and rail_p_ns: 0.44 and 0.80 ns at ss_cold for 0.5 mV.
