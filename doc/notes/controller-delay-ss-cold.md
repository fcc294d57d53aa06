# Controller delay at ss_cold: later than the 2 ns that the arrays allow

## Symptom

The controller, routed by the stock flow (ctrl_flow), moves its latest switch output 2.41 ns
after clk_bit falls at the cells' slow corner (ss_100C_1v60) against a budget of 2 ns, so
ctrl_slack_slow is missed (doc/notes/ctrl-flow-timing.md). The same routed netlist timed with
the slow Liberty of the converter's own ss_cold corner (ss_n40C_1v60) gives 2.66 ns, and at
that Liberty many internal paths of the calibration, the multiply and the fine SARs miss a
whole bit period too (worst setup slack -1.9 ns, total -185 ns on a run repaired at that
corner). At tt (tt_025C_1v80) the switch outputs arrive at 1.31 ns and at ff (ff_100C_1v95)
at 0.91 ns.

adc_steps at ss_cold with 2.7 ns in the d_cosim bridges (schematic, extracted amplifier, one
run outside CI) failed: line error 3.74 LSB against the 3 LSB of line_corners, with codes up
to 4 LSB off those of the 2 ns run (182 against 178 at -0.73 V). With 2 ns it converts with
0.48 LSB. So the converter as built would miss line_corners at ss_cold with the controller that
the flow actually gives.

## Tried

A delay chain in the core (four inverters with three 12.5 fF MIM loads, 1.22 ns at ss_cold,
0.69 ns at tt, 0.45 ns at ff_hot) between clk_buf and the strobe gates, with a 2.8 ns budget
for the controller and 2.8 ns in the bridges. adc_steps then gave 0.31 / 0.37 / 1.74 LSB at
tt / ss_cold / ff_hot. A review of the change by itself found it unsound on the chip:

- At ss_cold the controller captures a decision at 3.125 ns plus 1.12 ns of clock tree less
  0.43 ns of setup, and its input path from cmp_* takes 2.16 ns. A decision must therefore be
  ready 1.66 to 2.02 ns after clk_bit rises, and with the chain the comparators deliver it at
  2.05 ns (coarse) and 2.39 ns (fine) for 0.5 mV. d_cosim reads the comparators at the ideal
  falling edge with no logic delay, so adc_steps cannot see this.
- One input delay for the comparators at every corner made ctrl_slack_fast negative.
- At ff the fastest strobe enable changes 0.66 ns after the falling edge, 0.1 ns after the
  delayed strobe ends, so a runt strobe is near.
- At ss_cold the largest fine fraction grew from 0.72 to 1.21 coarse LSB although the arrays
  had more time, for a reason not found.

The change was taken back. The review's numbers bound a fix: at ss_cold the whole strobe
path may be at most about 1.0 ns (capture) and must be at least about 0.65 ns (arrays after a
2.66 ns controller), so a total near 0.8 ns, with the strobe ended by clk_buf's own falling
edge, per-corner comparator input delays in the flow, the cold Liberty judged, and bridges
that carry each corner's routed delay. A shallower clock tree or a faster input path to the
SAR registers would widen that window.

## Closed

The decisions no longer pass through the controller. Each one sets a bit latch beside its
array's drivers (doc/notes/bitlatch-design.md), and the controller only arms, clears and forces
those latches from clock edges, which must be in place 0.3 ns before the next strobe. Routed at
the converter's own corners (doc/notes/ctrl-flow-timing.md), the latest output arrives 2.70 ns
after clk_bit falls at ss_n40C_1v60, inside the 2.8 ns budget, and adc_steps at ss_cold, with the
controller clocked through the kit's standard cells so that it arrives 2.82 ns after the edge,
gave a line error of 0.37 LSB (schematic, `signoff sim` outside CI).
