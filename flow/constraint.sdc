# sar_ctrl on sky130hd: clk_bit at 160 MHz, every core-facing output against the edge it serves

current_design sar_ctrl

set bit_period  6.25
set half_period [expr {$bit_period / 2}]

# Falling-edge outputs must be in place 0.3 ns before the next rising edge at
# ss_cold, clock tree included (the project's output budget at that corner).
set fall_budget 2.8
# No output may move before the comparators have reset: the next bit's
# pointer rises on the falling edge that ends a strobe, and a rail still high
# then would copy the decision into that bit's latch. At ff_hot the rails fall
# through 0.3 V, where the latch's set device turns off, 0.66 ns (coarse) and
# 0.76 ns (fine) after the edge. The routed controller cannot hold its outputs
# later than about 0.7 ns at ff together with fall_budget: every output's
# latest arrival at ss_n40C_1v60 is 3.3 to 3.7 times its earliest at
# ff_n40C_1v95, derate included, and 2.8 / 0.85 is only 3.29. The margin to
# the rails must therefore come from the rails.
set fall_hold   0.7
# Clock-gate latch in the core ahead of the strobe gates: its setup, and the
# core's clock path that closes it (0.3 ns at ss_cold, the longest).
set enable_setup 0.3
set enable_hold  0.3

# bit clock
create_clock -name clk_bit -period $bit_period -waveform [list 0 $half_period] [get_ports clk_bit]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_bit]
}

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set clears         [get_ports {c_clr a_clr b_clr}]
set fall_outputs   [get_ports {c_ptr* c_tie* c_sft_p c_sft_n a_ptr* a_tie* b_ptr* b_tie*
                               c_clr a_clr b_clr amp_rst amp_en sel_a sel_b smp_cal}]
set strobe_enables [get_ports {stb_c stb_a stb_b}]
set code_outputs   [get_ports {dout* dvalid cal_busy cal_error raw_*}]

# drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk_bit]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk_smp rst_n cmp_*}]

# The bit latches' read taps: a small buffer in each latch cell and about
# 200 um of wire to the controller.
set latch_reads [get_ports {c_rd* a_rd* b_rd*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $latch_reads
set_load 0.030 $latch_reads

# Loads, estimated from the floorplan. The controller's die is about 240 um
# on a side and the analog blocks lie in a strip beside it, so the farthest
# array's drivers are about 200 um of met2 and met3 from a pin, 28 fF at the
# flow's 0.14 fF/um. A bit latch's inputs take 1.9 fF (pointer), 1.4 fF
# (tie force) and 2.6 fF (clear) in ngspice at tt: a pointer drives a pair
# of latches and a tie three, so 4 fF with the rest, and a clear all 12 of
# its SAR, 31 fF. The strobe enables, the amplifier's and the sampler's
# controls get the same wire and a gate or two.
set_load 0.032 [concat $fall_outputs $strobe_enables]
set_load 0.060 $clears
# code outputs: a register beside the macro
set_load 0.005 $code_outputs

# The fine comparators' output stages carry only the seventh decisions, read
# on the falling edge. They are strobed by clk_bit through the core's buffer
# and gate (0.3 ns at ss_cold) and take up to 1.3 ns for the smallest
# specified input; a full-scale decision can come 0.1 ns after the edge.
set decision_max 1.6
set decision_min 0.1
set_input_delay -clock clk_bit -max $decision_max [get_ports cmp_*]
set_input_delay -clock clk_bit -min $decision_min [get_ports cmp_*]

# An up latch is read at least a falling edge after its bit's tie force. It
# can only be set by a rail before its strobe ends (0.3 ns after the falling
# edge at ss_cold), then 0.4 ns through the latch and its read buffer, so we
# launch it 1.5 ns after the falling edge before the read, with margin. It
# changes next at its clear, a controller output of at least fall_hold.
set latch_read_max 1.5
set_input_delay -clock clk_bit -clock_fall -max $latch_read_max $latch_reads
set_input_delay -clock clk_bit -clock_fall -min $fall_hold $latch_reads

# clk_smp moves with the rising edge of clk_bit (100 ps edge)
set_input_delay -clock clk_bit -max 0.1 [get_ports clk_smp]
set_input_delay -clock clk_bit -min 0.0 [get_ports clk_smp]

# rst_n is released asynchronously to clk_bit. We keep a bound of one bit
# period on the reset tree (recovery at every register) and drop its hold
# check, since a release near an edge only shifts the start of calibration.
set_max_delay $bit_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Falling-edge outputs, clock tree included. A port's capture edge is ideal,
# so an output delay of one period less the budget requires the data exactly
# fall_budget after the ideal falling edge that launched it.
set_output_delay -clock clk_bit -clock_fall -max [expr {$bit_period - $fall_budget}] $fall_outputs
set_output_delay -clock clk_bit -clock_fall -min [expr {-$fall_hold}] $fall_outputs

# Strobe enables leave on the rising edge. The core's latch holds them while
# its clock is high, so they have until the next rising edge less its setup,
# and may not change before the edge has closed the latch.
set_output_delay -clock clk_bit -max $enable_setup $strobe_enables
set_output_delay -clock clk_bit -min [expr {-$enable_hold}] $strobe_enables

# code, status and raw codes leave the macro with a full bit period
set_output_delay -clock clk_bit -clock_fall -max 0.0 $code_outputs
set_output_delay -clock clk_bit -clock_fall -min 0.0 $code_outputs
