# sar_ctrl on sky130hd: clk_bit at 160 MHz, switch outputs within 2 ns of its falling edge

current_design sar_ctrl

set bit_period    6.25
set switch_budget 2.0

# bit clock
create_clock -name clk_bit -period $bit_period -waveform [list 0 [expr {$bit_period / 2}]] [get_ports clk_bit]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_bit]
}

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk_bit]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk_smp rst_n cmp_*}]
set_load 0.005 [all_outputs]

# comparator decisions, 1.5 ns after the strobe at the slow corner
set_input_delay -clock clk_bit -max 1.5 [get_ports cmp_*]
set_input_delay -clock clk_bit -min 0.1 [get_ports cmp_*]

# clk_smp moves with the rising edge of clk_bit (100 ps edge)
set_input_delay -clock clk_bit -max 0.1 [get_ports clk_smp]
set_input_delay -clock clk_bit -min 0.0 [get_ports clk_smp]

# rst_n is released asynchronously to clk_bit. We keep a bound of one bit
# period on the reset tree (recovery at every register) and drop its hold
# check, since a release near an edge only shifts the start of calibration.
set_max_delay $bit_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Switch, strobe-enable and amplifier outputs must settle within 2 ns of the
# falling edge, clock tree included. The capture edge at the port is ideal,
# so the required time is the next falling edge less (period - 2 ns), which
# is exactly 2 ns after the ideal falling edge that launched the data.
set switch_outputs [get_ports {c_* a_* b_* stb_* amp_rst amp_en sel_a sel_b smp_cal}]
set_output_delay -clock clk_bit -clock_fall -max [expr {$bit_period - $switch_budget}] $switch_outputs
set_output_delay -clock clk_bit -clock_fall -min 0.0 $switch_outputs

# code, status and raw codes leave the macro with a full bit period
set code_outputs [get_ports {dout* dvalid cal_busy cal_error raw_*}]
set_output_delay -clock clk_bit -clock_fall -max 0.0 $code_outputs
set_output_delay -clock clk_bit -clock_fall -min 0.0 $code_outputs
