# Controller timing through the stock flow

The controller `sar_ctrl` runs through OpenROAD-flow-scripts on sky130hd with `flow/run.sh`
(the bench ctrl_flow, or `make flow`). The script runs the flow in the run folder, then times
the routed design in OpenSTA with one Liberty corner loaded at a time, the parasitics that
OpenRCX extracts from the route, the propagated clock tree and a 5 % derate (late 1.05, early
0.95, on cells and nets). The slow corner is `ss_100C_1v60` and the fast one `ff_n40C_1v95`.
The flow itself repairs at both corners with a hold margin of 0.1 ns.

## Constraints

clk_bit is 160 MHz (6.25 ns, 50 % duty). The cycle count changes on its rising edge and every
other register on its falling edge, so the paths from the count into the falling-edge logic have
half a period.

| Ports | Constraint |
|---|---|
| c_\*, a_\*, b_\*, stb_\*, amp_rst, amp_en, sel_a, sel_b, smp_cal | arrive within 2 ns of the falling edge at the slow corner, clock tree included |
| dout, dvalid, cal_busy, cal_error, raw_\* | one full period after the falling edge |
| cmp_\* | 1.5 ns (at most) and 0.1 ns (at least) after the rising edge |
| clk_smp | 0.1 ns (at most) and 0 ns (at least) after the rising edge |
| rst_n | at most 6.25 ns to every reset pin (recovery included), no hold check |

The 2 ns is an output delay of 4.25 ns against the falling edge. A port has no clock tree, so its
capture edge is ideal: the required time is the next falling edge less 4.25 ns, which is exactly
2 ns after the ideal falling edge that launched the data. The launch side carries the propagated
tree, so tree, flop and port buffer all count against the 2 ns. No uncertainty is set, because it
would shorten this budget too. The derate is the margin.

rst_n is asynchronous. Its release is bounded by `set_max_delay -ignore_clock_latency` of one
period, so the reset tree is timed against recovery at every register, and its hold check is
dropped because a release near an edge only moves the start of calibration by a cycle (the
bench ctrl_reset covers every reset phase).

Inputs are driven by `buf_2`, clk_bit by `clkbuf_8`, and every output drives 5 fF (a switch
driver's input).

## What was changed to close timing

The first run with the flow's defaults missed setup at the slow corner by 4.8 ns. Each step
below was measured after clock tree synthesis and its repair, with placement parasitics, at the
slow corner. The last column is the latest arrival at a switch output after the falling edge
(2 ns is the limit).

| Step | Worst setup slack (ns) | Latest switch output (ns) |
|---|---|---|
| flow defaults (adders mapped to the kit's full adders, no delay target for ABC) | -4.79 | 2.79 |
| ABC given 2.5 ns as its delay target, adders left to Yosys's carry chains | -1.79 | 2.86 |
| sink clusters of up to 50 registers within 200 µm | -1.75 | 2.87 |
| set-type flops (`dfstp`, `dfbbn`) not used, so registers that reset to 1 are `dfrtn` with inverters | -0.97 | 2.47 |
| RTL: multiplicand shifted, output sum a cycle ahead, one-hot cycle decode | -0.91 | 2.48 |
| `maj3` not used | -0.47 | 2.47 |

The first two rows were held by the datapath. `dout` was formed from `d1_out`, the product,
`cal_mean` and the rounding half in one period, and the multiplier added a barrel-shifted
multiplicand. ABC had no delay target at all, because the flow takes the period from the SDC's
`-period` text, which here is a variable. With the kit's full adders, a 24-bit sum is a ripple
chain of about 10 ns at the slow corner.

The set-type flops take 1.16 ns from clock to output at the slow corner against 0.86 ns for
`dfrtn_1`, and they need an inverter in their clock.

In the RTL, three paths were shortened without changing any output in any cycle:

- The multiplicand is shifted one place a cycle, so no barrel shifter sits in front of the
  accumulator.
- Every term of the output code but the product is summed a cycle ahead into `code_base`.
- The falling-edge logic decodes a one-hot copy of the cycle count (`cycle_is`) instead of the
  binary count. These paths from the rising edge have half a period, and the decoder in front of
  the register enables needed 2.3 ns where 1.6 ns was left after the tree's skew, clock to output
  and setup.

The changed controller was compared with the previous one in Icarus, output by output in every
cycle, over 6000 cycles for each of twelve seeds, with calibrations that pass and that fail and a
reset in the middle of a sample. No output differed. ctrl_tb (24 checks) and ctrl_reset (112
outputs) pass on it, and the planted fault `tests/faults/shift_units_exchanged.patch`, rewritten
for the new code, still makes ctrl_tb fail.

ABC built the carry chains of the calibration sums from `maj3` cells, which take 0.7 ns a stage
at the slow corner. The 12-bit `sum_sigma` accumulator came out as five of them and an `or4`,
6.7 ns in all, and repair_timing did not break the chain up. Without `maj3` the same sum meets
timing and the worst path is a switch output.

These were tried on the RTL row (before `maj3` was dropped) and not kept:

| Attempt | Worst setup slack (ns) | Latest switch output (ns) |
|---|---|---|
| no port buffers, ABC target 1.5 ns | -0.81 | 2.45 |
| synthesis against the slow Liberty, ABC target 4 ns | -0.85 | 2.47 |
| clock tree of `clkbuf_8` in place of `clkbuf_16` | -0.95 | 2.64 |
| repair after global routing, timed on the routed design (-0.90 and 2.41 without it) | -0.89 | 2.42 |

Without port buffers most switch outputs came to 2.29 ns, but the strobe enables got slower
(2.45 ns), because their flops then drive the pin and the SAR logic at once. A lower ABC target
left the same `maj3` chains in the calibration sums.

## The switch outputs

The latest switch output is smp_cal. Its path at the slow corner after the tree is built:

| Stage | ns |
|---|---|
| clock input (`clkbuf_8` driver) | 0.10 |
| root, branch and leaf `clkbuf_16` | 0.30, 0.34, 0.43 |
| `dfrtn_1` clock to Q | 0.93 |
| inverter (the register resets to 1) | 0.16 |
| port buffer `buf_6` | 0.23 |
| total | 2.48 |

The tree alone takes 1.2 ns against the 0.7 to 1.0 ns that was estimated for it, and the flop
with its inverter takes 1.1 ns. The 2 ns is not met. A tree of two levels (root and leaves)
would save about 0.35 ns, which the flow's tree builder did not give with any cluster setting
tried. With 500 µm between clock buffers (`CTS_BUF_DISTANCE`) it built the same three levels,
and the worst slack stayed at -0.47 ns after the tree.

## Routed result

`signoff sim signoff/schedinterp.toml ctrl_flow` on the committed configuration printed:

| Figure | Value |
|---|---|
| route_violations | 0 |
| slack_slow_ns (setup -0.415, hold 0.745) | -0.415 |
| slack_fast_ns (setup 1.118, hold 0.227) | 0.227 |
| switch_arrival_slow_ns | 2.415 |
| cells (without tap cells) | 2618 |
| cell_area_um2, die_area_um2 | 25840, 62076 |

At the slow corner 115 endpoints miss setup. All 80 switch outputs are among them, arriving up
to 2.41 ns after the falling edge. The other 35 are inside: the fine SARs' code and array
registers behind `cycle_is` (down to -0.40 ns) and `code_base` (-0.30 ns).

The flow took 1416 s of CPU time and 832 s of wall time (`/usr/bin/time` around the flow's
make, NUM_CORES=2). Other simulations were running beside it, and the one-minute load average of
the 8-core machine rose from 1.1 to 4.7 during the run.
