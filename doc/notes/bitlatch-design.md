# bitlatch: the bit latch beside the array drivers

Each decision of the coarse and both fine SARs has two bit latches, one for each direction, 36 in all. A latch is a set node x with a stack of NMOS and a weak PMOS keeper, followed by an inverter that drives q and a second inverter that drives qb from q. From x down, the stack is the pointer, then the partner's inhibit, and then two branches: the own-rail NMOS with its source on the other rail, and the tie force to ground. A clear NMOS pulls q low, and the keeper then lifts x. q and qb go straight to the switch drivers of the arrays. A third inverter, driven by qb, gives rd, the copy of q that the controller reads, and a dummy inverter input on q keeps the loads of q and qb alike. The cell has 15 devices.

| Port | Function |
|---|---|
| ptr | bit pointer from the controller, high from the falling edge before the strobe until one cycle after the falling edge after it |
| own | comparator rail of this direction (dp for up latches, dn for down latches) |
| other | the other rail; the own-rail NMOS conducts only while own is a threshold above it |
| frc | tie force, down latches only; up latches tie it to vss |
| inh_b | the partner latch's qb, low once the partner is set |
| clr | clears the latch while high |
| q, qb | to the switch drivers, 10 fF of wire estimated on each |
| rd | to the controller, high while the latch is set; adc_core routes the up latches' rd out with 30 fF of wire |
| vdd, vss | supply |

## Sizing

A rail part-way up is the hazard. In a noiseless tie both rails rise together and can stop anywhere between the rails, and neither latch may set. The own-rail NMOS (lvt, 1 um) has its source on the other rail, so its gate-source voltage is the difference of the two rails. In a tie that difference is near zero at every level, and the body effect raises the threshold further as the other rail rises. A decision drives the other rail hard to ground through the comparator's rail inverter, so the set starts on the rising rail as before.

The first cell gated the stack with the other rail through an inverter of its own (a weak 0.42 um PMOS and an lvt 0.84 um NMOS, for a low threshold). Taking the other rail at the source removes that inverter and one stack transistor, three devices a cell and 108 in the core, and lightens the rails by twelve inverter inputs.

The cost is charge on the other rail. When the own rail rises, x and the stack nodes of the latches whose own-rail NMOS turns on discharge into the other rail. The stack nodes are charged by x whenever the pointer is high and by the rails in a tie. In the bitlatch bench, where the six up latches' stacks have all been charged by the tie cases just before the up decision, the other rail jumps by 0.38 V at ff_hot and the up set takes 0.35 ns at ss_cold against 0.26 ns for the down set that follows a clear. The down set is the one the previous cell had (0.27 ns).

The first version pulled qb itself down through the stack, with qb loaded by the switch input and its wire. That took 0.50 ns from the rail to q at ss_cold (scratch deck, real `sacmp` rails), because the stack had to discharge the full output load before q could rise. With the stack on the small node x and separate drivers for q (3 um PMOS) and qb (2 um NMOS), the same deck gave 0.27 ns.

A 1 um clear NMOS did not clear a set latch at tt and ff_hot: the 3 um PMOS of the q driver held q high. The clear is 2 um, which clears at every corner in 60 to 65 ps (1.2 um was the smallest that worked).

The pointer sits next to x so that no rail or force can share charge with x while the pointer is low (doc/notes/bitlatch-charge-sharing.md).

The rd inverter is minimum size (0.42 um each way). It drives 30 fF of wire and the controller reads it a cycle or more after the set, so its speed does not matter. Hanging it on qb rather than on q keeps it off the path to the switch drivers, and the dummy (the same two gates on q, drains tied to their sources) keeps the two outputs' loads equal.

## Results

`bench/bitlatch.sp` with rd added to each latch and 30 fF on the up latches' rd, run with ngspice by hand on the composed deck of `signoff sim signoff/schedinterp.toml bitlatch`, schematic. The bench holds the coarse stage's twelve latches wired as in adc_core, loaded by both cdac6 arrays and the wire estimates, with the rails from inverters sized as the comparators' rail inverters. delay_ns is the later of q and qb at the switch input, from the own rail crossing half the supply, and the larger of the up and down set.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay_ns (up set, after the tie cases) | 0.296 | 0.346 | 0.255 |
| down set, after a clear | 0.216 | 0.263 | 0.183 |
| false_sets | 0 | 0 | 0 |
| missed_sets | 0 | 0 | 0 |
| clear_failures | 0 | 0 | 0 |

Every pointer pulses once during the first clear, as in a conversion. The no-set cases are then the rails and both tie forces with the pointer low, both rails rising together slowly through every level and held at two levels with the pointer high, the partner's tie force and own rail after the partner has set, and the wrong-parity tie force.

Each comparator rail drives six own-rail gates and six own-rail sources, and 25 fF of wire. The rail inverters of `sacmp` and `sacmp_p` are 4 um PMOS and 1 um NMOS. sacmp_decision gives the strobe-to-rail delay as rail_n_ns and rail_p_ns; with this cell on the rails, the coarse rail took 0.38 ns at ss_cold for 0.5 mV (0.44 ns with the previous cell).
