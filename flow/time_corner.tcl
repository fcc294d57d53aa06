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
set_propagated_clock [all_clocks]

# worst slack over every path group
proc worst {side args} {
    set slacks {}
    foreach path [find_timing_paths -path_delay $side -group_path_count 1 {*}$args] {
        lappend slacks [get_property $path slack]
    }
    if {$slacks eq ""} { return "" }
    return [format %.4f [tcl::mathfunc::min {*}$slacks]]
}

report_parasitic_annotation -report_unannotated
check_setup -verbose

set setup [worst max]
set hold [worst min]
set switch_setup [worst max -to $switch_outputs]
if {$setup eq "" || $hold eq "" || $switch_setup eq ""} {
    puts stderr "time_corner: no timed path at $corner"
    exit 1
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_checks -path_delay max -to $switch_outputs -group_path_count 3 -digits 3

puts "figure setup_slack_${corner}_ns $setup"
puts "figure hold_slack_${corner}_ns $hold"
puts "figure switch_arrival_${corner}_ns [format %.4f [expr {$switch_budget - $switch_setup}]]"
exit 0
