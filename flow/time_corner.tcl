# sar_ctrl, routed: one Liberty corner, route parasitics, propagated tree

foreach name {CTRL_LIB CTRL_ODB CTRL_SPEF CTRL_SDC CTRL_CORNER} {
    if {![info exists ::env($name)] || ![file exists $::env($name)] && $name ne "CTRL_CORNER"} {
        puts stderr "time_corner: $name missing"
        exit 1
    }
}
set corner $::env(CTRL_CORNER)

read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)

# The SDC comes before the SPEF, so the port loads are timed with it.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)
set_propagated_clock [get_clocks clk_bit]

# worst slack over the paths that the arguments select
proc worst {side args} {
    set slacks {}
    foreach path [find_timing_paths -path_delay $side -group_path_count 1 {*}$args] {
        lappend slacks [get_property $path slack]
    }
    if {$slacks eq ""} {
        puts stderr "time_corner: no timed path at $::corner for $side $args"
        exit 1
    }
    return [tcl::mathfunc::min {*}$slacks]
}

proc figure {name value} {
    puts [format "figure %s_%s_ns %.4f" $name $::corner $value]
}

report_parasitic_annotation -report_unannotated
check_setup -verbose

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_checks -path_delay max -fall_from [get_clocks clk_bit] -to $fall_outputs \
    -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -fall_from [get_clocks clk_bit] -to $fall_outputs \
    -group_path_count 3 -digits 3
report_checks -path_delay max -to $strobe_enables -group_path_count 3 -digits 3

figure setup_slack [worst max]
figure hold_slack [worst min]

# Output arrivals after the ideal edge at the pin, clock tree included. Each
# output's required time lies a fixed time after that edge (constraint.sdc),
# so the arrival is that time less the slack.
figure out_max [expr {$fall_budget - [worst max -fall_from [get_clocks clk_bit] -to $fall_outputs]}]
figure out_min [expr {$fall_hold + [worst min -fall_from [get_clocks clk_bit] -to $fall_outputs]}]
figure stb_max [expr {$bit_period - $enable_setup - [worst max -to $strobe_enables]}]
figure stb_min [expr {$enable_hold + [worst min -to $strobe_enables]}]

# How long before the falling edge that reads them the latch taps and the
# seventh decisions must be at the pin
figure rd_ahead [expr {$bit_period - $latch_read_max - [worst max -from $latch_reads]}]
figure cmp_ahead [expr {$half_period - $decision_max - [worst max -from [get_ports cmp_*]]}]

# clock latency at the register clock pins
set latencies {}
foreach pin [all_registers -clock_pins] {
    foreach edge {rise fall} {
        foreach side {max min} {
            set arrival [get_property $pin arrival_${side}_$edge]
            if {$arrival ne "" && $arrival ne "INF" && $arrival ne "-INF"} {
                lappend latencies [expr {$edge eq "fall" ? $arrival - $half_period : $arrival}]
            }
        }
    }
}
if {$latencies eq ""} {
    puts stderr "time_corner: no clock pin timed at $corner"
    exit 1
}
figure clock_latency_max [tcl::mathfunc::max {*}$latencies]
figure clock_latency_min [tcl::mathfunc::min {*}$latencies]
exit 0
