# dynamp layout from the kit's device generators (Magic batch, writes $GDS_OUT)

drc off
snap internal
cellname create dynamp
load dynamp

set pitch 0.5

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
}

# bounding box of some layers inside a cell, in um
proc extent {cell layers} {
    load $cell
    box values -100000 -100000 100000 100000
    select clear
    select area $layers
    set bb [select bbox]
    select clear
    load dynamp
    return [lmap v $bb {magic::i2u $v}]
}

# Rows of devices alternate with routing channels. Every terminal drops an m1
# stub into a channel and lands on its net's m2 track there, and m3 risers join
# a net's tracks in different channels. Tracks are listed top first, and a
# track spans every stub and riser that lands on it. Nets in one slot share a track and must not
# overlap; a dash leaves a track empty beside a net that must stay quiet.
proc channel {name top slots} {
    global track span pitch chan_bottom
    set y $top
    foreach slot $slots {
        foreach net $slot {
            if {$net eq "-"} continue
            set track($name,$net) $y
            set span($name,$net) {}
        }
        set y [expr {$y - $pitch}]
    }
    set chan_bottom($name) [expr {$y + $pitch}]
}

proc land {chan net x} {
    global span
    lappend span($chan,$net) $x
}

# stub from (x, y0) on m1 to the track of net, with its via
proc stub {chan net x y0} {
    global track
    set yt $track($chan,$net)
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $yt
    via1 $x $yt
    land $chan $net $x
}

# Place a device of total width w with its diffusion centred on x and its
# source and drain edge on y, gate pads on side n or s. sd names the net of each
# diffusion column from the left (a dash for none), gate the net of each finger,
# or one net for all, with the pads strapped and one stub at gx.
proc device {name model w l nf x y gates sd gate gchan sdchan {gx {}}} {
    set topc [expr {$gates eq "n"}]
    set finger [expr {$w / double($nf)}]
    set cell [magic::gencell_makecell sky130::$model w $finger l $l nf $nf m 1 \
        guard 0 topc $topc botc [expr {!$topc}] full_metal 1]
    set diff [extent $cell {ndiff,pdiff,ndc,pdc,nfet,pfet,nfetlvt,pfetlvt}]
    set pc [extent $cell pc]
    lassign $diff dx0 dy0 dx1 dy1
    set ox [expr {$x - ($dx0 + $dx1) / 2.0}]
    if {$gates eq "n"} {
        set oy [expr {$y - $dy0}]
    } else {
        set oy [expr {$y - $dy1}]
    }
    getcell $cell child 0 0 parent [grid $ox]um [grid $oy]um
    identify $name

    set half [expr {($dx1 - $dx0) / 2.0}]
    set colpitch [expr {(2.0 * $half - 0.29) / $nf}]
    set padc [expr {$oy + ([lindex $pc 1] + [lindex $pc 3]) / 2.0}]

    # diffusion columns
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x - $half + 0.145 + $i * $colpitch}]
        if {[lindex $sd $i] ne "-"} {
            stub $sdchan [lindex $sd $i] $cx $y
        }
    }

    # gates
    set first [expr {$x - $half + 0.145 + 0.5 * $colpitch}]
    if {[llength $gate] == 1} {
        if {$nf > 1} {
            set last [expr {$first + ($nf - 1) * $colpitch}]
            rect m1 [expr {$first - 0.1}] [expr {$padc - 0.115}] [expr {$last + 0.1}] [expr {$padc + 0.115}]
        }
        if {$gx eq {}} {set gx $x}
        if {$gchan eq "tie"} {
            # gate strapped to the first column on m1
            set cx [expr {$x - $half + 0.145}]
            rect m1 [expr {$cx - 0.115}] [expr {$padc - 0.115}] [expr {$gx + 0.1}] [expr {$padc + 0.115}]
            rect m1 [expr {$cx - 0.115}] $padc [expr {$cx + 0.115}] $y
        } else {
            stub $gchan $gate $gx $padc
        }
    } else {
        for {set i 0} {$i < $nf} {incr i} {
            stub $gchan [lindex $gate $i] [expr {$first + $i * $colpitch}] $padc
        }
    }
}

# substrate or well tap strip along a row, joined to its net at each x in taps
proc tap_rail {kind x0 x1 y chan net taps} {
    if {$kind eq "p"} {
        set contact psc; set diff psd
    } else {
        set contact nsc; set diff nsd
    }
    rect $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect $diff [expr {$x0 - 0.12}] [expr {$y - 0.085}] [expr {$x1 + 0.12}] [expr {$y + 0.085}]
    foreach x $taps {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
        stub $chan $net $x $y
    }
}

# Inverter output on m1: from the drain column of the upper device, down the
# side at x and into the drain column of the lower device, landing on the
# track of net in chan where it crosses it.
proc strap {upper yupper lower ylower x chan net} {
    global track
    set top [expr {$yupper + 0.3}]
    set bottom [expr {$ylower - 0.3}]
    rect m1 [expr {$upper - 0.115}] $yupper [expr {$upper + 0.115}] [expr {$top + 0.115}]
    rect m1 [expr {min($upper, $x) - 0.115}] [expr {$top - 0.115}] [expr {max($upper, $x) + 0.115}] [expr {$top + 0.115}]
    rect m1 [expr {$x - 0.115}] [expr {$bottom - 0.115}] [expr {$x + 0.115}] [expr {$top + 0.115}]
    rect m1 [expr {min($lower, $x) - 0.115}] [expr {$bottom - 0.115}] [expr {max($lower, $x) + 0.115}] [expr {$bottom + 0.115}]
    rect m1 [expr {$lower - 0.115}] [expr {$bottom - 0.115}] [expr {$lower + 0.115}] $ylower
    via1 $x $track($chan,$net)
    land $chan $net $x
}

proc riser {net x chans} {
    global track span
    set ys {}
    foreach chan $chans {
        lappend ys $track($chan,$net)
        land $chan $net $x
        via2 $x $track($chan,$net)
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# vertical plan, top down
channel c0 -0.4 {vdd rst1 rst2 rstb obp oap outp vrefa outn oan obn selab selbb}
set row1 [expr {$chan_bottom(c0) - 1.1}]
set pads1 [expr {$row1 - 5.0 - 0.4}]
channel c1 [expr {$pads1 - 0.6}] {selbb selab rstb rst rst1 rst2 sela selb}
set row2 [expr {$chan_bottom(c1) - 0.6 - 0.4 - 5.0}]
channel c2 [expr {$row2 - 1.1}] {rst1 rst2 rstb selab selbb obp oap oan obn outp outn vss tail}
set row3 [expr {$chan_bottom(c2) - 1.1}]
set pads3 [expr {$row3 - 4.5 - 0.4}]
channel c3 [expr {$pads3 - 0.6}] {inp inn vss tailg {foota footb} foot - det}
set row4 [expr {$chan_bottom(c3) - 1.1}]
set pads4 [expr {$row4 - 4.0 - 0.4}]
channel c4 [expr {$pads4 - 0.6}] {{sela selb} tailg {oap obn} oan obp enb {selab selbb}}
set row5 [expr {$chan_bottom(c4) - 0.6 - 0.4 - 4.0}]
channel c5 [expr {$row5 - 1.1}] {det - {heada headb} {hold nor} vrefa {enb tailg}}
set row6 [expr {$chan_bottom(c5) - 1.1 - 4.0}]
channel c6 [expr {$row6 - 0.4 - 0.6}] {en det - {det1 det2} enb}
set row7 [expr {$chan_bottom(c6) - 0.6 - 0.4}]
channel c7 [expr {$row7 - 2.0 - 1.1}] {{enb tailg} vss}

# The cell is mirrored about x = 0, with outp, its switches and detector half a
# on the left.

# row 1: reset switches, array switch PMOS, vdd inverters (vdd well)
set xr4 2.025
set xr7 7.155
set xr11 13.565
set xl44 17.835
set xl42 19.565
set xl40 21.295
device M4 $plvt 20 0.35 4 -$xr4 $row1 s {vrefa outp vrefa outp vrefa} rstb c1 c0
device M5 $plvt 20 0.35 4 $xr4 $row1 s {vrefa outn vrefa outn vrefa} rstb c1 c0
device M7 $plvt 40 0.35 8 -$xr7 $row1 s {oap outp oap outp oap outp oap outp oap} selab c1 c0
device M9 $plvt 40 0.35 8 $xr7 $row1 s {oan outn oan outn oan outn oan outn oan} selab c1 c0
device M11 $plvt 40 0.35 8 -$xr11 $row1 s {obp outp obp outp obp outp obp outp obp} selbb c1 c0
device M13 $plvt 40 0.35 8 $xr11 $row1 s {obn outn obn outn obn outn obn outn obn} selbb c1 c0
device M40 $pfet 0.84 0.15 1 -$xl40 $row1 s {vdd rst1} rst c1 c0
device M42 $pfet 0.84 0.15 1 -$xl42 $row1 s {vdd rst2} rst1 c1 c0
device M44 $pfet 2 0.15 1 -$xl44 $row1 s {vdd rstb} rst2 c1 c0
device M46 $pfet 2 0.15 1 $xl44 $row1 s {selab vdd} sela c1 c0
device M48 $pfet 2 0.15 1 $xl42 $row1 s {selbb vdd} selb c1 c0
set edge1 [expr {$xl40 + 0.365}]
tap_rail n [expr {-$edge1}] [expr {$xl42 + 0.365}] [expr {$row1 + 0.5}] c0 vdd {-20.43 -18.7 -16.7 -10.36 -3.95 0 3.95 10.36 16.7 18.7}
rect nwell [expr {-$edge1 - 0.6}] [expr {$pads1 - 0.3}] [expr {$xl42 + 0.365 + 0.6}] [expr {$row1 + 1.0}]

# row 2: array switch NMOS, vdd inverters
device M6 $nlvt 20 0.35 4 -$xr7 $row2 n {oap outp oap outp oap} sela c1 c2
device M8 $nlvt 20 0.35 4 $xr7 $row2 n {oan outn oan outn oan} sela c1 c2
device M10 $nlvt 20 0.35 4 -$xr11 $row2 n {obp outp obp outp obp} selb c1 c2
device M12 $nlvt 20 0.35 4 $xr11 $row2 n {obn outn obn outn obn} selb c1 c2
device M41 $nfet 0.42 0.15 1 -$xl40 $row2 n {vss rst1} rst c1 c2
device M43 $nfet 0.42 0.15 1 -$xl42 $row2 n {vss rst2} rst1 c1 c2
device M45 $nfet 1 0.15 1 -$xl44 $row2 n {vss rstb} rst2 c1 c2
device M47 $nfet 1 0.15 1 $xl44 $row2 n {selab vss} sela c1 c2
device M49 $nfet 1 0.15 1 $xl42 $row2 n {selbb vss} selb c1 c2
tap_rail p [expr {-$edge1}] [expr {$xl42 + 0.365}] [expr {$row2 - 0.5}] c2 vss {-20.43 -18.7 -16.7 -10.36 10.36 16.7 18.7}

# row 3: input pair, dummies at both ends, tail halves beside it
# The dummies have their own diffusion with every terminal on vss, so the
# comparison drops them as shorted devices.
device MP $nlvt 32 0.5 8 0 $row3 s \
    {tail outn tail outp tail outp tail outn tail} \
    {inp inp inn inn inn inn inp inp} c3 c2
device MDa $nlvt 4 0.5 1 -4.245 $row3 s {vss vss} vss tie c2
device MDb $nlvt 4 0.5 1 4.245 $row3 s {vss vss} vss tie c2
device M3a $nlvt 9 0.35 2 -6.57 $row3 s {vss tail vss} tailg c3 c2 -6.89
device M3b $nlvt 9 0.35 2 6.57 $row3 s {vss tail vss} tailg c3 c2 6.89
tap_rail p -8.2 8.2 [expr {$row3 + 0.5}] c2 vss {-7.9 -5.285 5.285 7.9}

# rows 4 and 5: detector halves a and b, mirrored, with the det pull-down and
# latch device at the centre
lassign {-7.33 -5.6 -3.95 -1.85} s1 s2 s3 s4
device M19a $nfet 4 0.15 1 $s1 $row4 s {foota foot} sela c4 c3
device M19b $nfet 4 0.15 1 $s2 $row4 s {foot foota} sela c4 c3
device M18 $nlvt 1 0.35 1 $s3 $row4 s {foota det} oan c4 c3
device M16 $nlvt 1 0.35 1 $s4 $row4 s {foota det} oap c4 c3
device M22 $nlvt 1 0.35 1 [expr {-$s4}] $row4 s {det footb} obp c4 c3
device M24 $nlvt 1 0.35 1 [expr {-$s3}] $row4 s {det footb} obn c4 c3
device M25b $nfet 4 0.15 1 [expr {-$s2}] $row4 s {footb foot} selb c4 c3
device M25a $nfet 4 0.15 1 [expr {-$s1}] $row4 s {foot footb} selb c4 c3
device M26a $nfet 4 0.15 1 -9.06 $row4 s {foot vss} tailg c4 c3
device M27 $nfet 0.42 0.15 1 0 $row4 s {vss det} enb c4 c3
device M26b $nfet 4 0.15 1 9.06 $row4 s {vss foot} tailg c4 c3
tap_rail p -10.2 10.2 [expr {$row4 + 0.5}] c3 vss {-9.9 -8.195 -0.875 0.875 8.195 9.9}

device M14a $pfet 4 0.15 1 $s1 $row5 n {vrefa heada} selab c4 c5
device M14b $pfet 4 0.15 1 $s2 $row5 n {heada vrefa} selab c4 c5
device M17 $plvt 6 0.35 2 $s3 $row5 n {heada det heada} oan c4 c5
device M15 $plvt 6 0.35 2 $s4 $row5 n {heada det heada} oap c4 c5
device M21 $plvt 6 0.35 2 [expr {-$s4}] $row5 n {headb det headb} obp c4 c5
device M23 $plvt 6 0.35 2 [expr {-$s3}] $row5 n {headb det headb} obn c4 c5
device M20b $pfet 4 0.15 1 [expr {-$s2}] $row5 n {vrefa headb} selbb c4 c5
device M20a $pfet 4 0.15 1 [expr {-$s1}] $row5 n {headb vrefa} selbb c4 c5
device M29 $pfet 0.42 0.15 1 0 $row5 n {det hold} enb c4 c5
tap_rail n -8.6 8.6 [expr {$row5 - 0.5}] c5 vrefa {-8.3 -6.465 6.465 8.3}

# rows 6 and 7: buffers, latch PMOS and NOR as inverter pairs, gates facing
# Both rows are aligned on the gate side and det1 and det2 are strapped on m1
# beside their inverters, because every femtofarad on det, det1 and det2 adds
# to the tail's turn-off delay and so to the gain.
lassign {-4.325 -2.595 -0.865 0.865 2.595 4.325} l1 l2 l3 l4 l5 l6
device M34 $pfet 1.68 0.15 1 $l1 [expr {$row6 + 1.68}] s {vrefa enb} en c6 c5
device M30 $pfet 0.84 0.15 1 $l2 [expr {$row6 + 0.84}] s {vrefa -} det c6 c5
device M28 $pfet 0.42 0.15 1 $l3 [expr {$row6 + 0.42}] s {vrefa hold} det1 c6 c5
device M32 $pfet 1.68 0.15 1 $l4 [expr {$row6 + 1.68}] s {vrefa -} det1 c6 c5
device M37 $pfet 4 0.15 1 $l5 [expr {$row6 + 4.0}] s {tailg nor} det2 c6 c5
device M36 $pfet 4 0.15 1 $l6 [expr {$row6 + 4.0}] s {nor vrefa} enb c6 c5
rect nwell -10.9 [expr {$row6 - 0.7}] 10.9 [expr {$row5 + 4.0 + 0.7}]

device M35 $nfet 0.84 0.15 1 $l1 [expr {$row7 - 0.84}] n {vss enb} en c6 c7
device M31 $nfet 0.84 0.15 1 $l2 [expr {$row7 - 0.84}] n {vss -} det c6 c7
device M33 $nfet 0.84 0.15 1 $l4 [expr {$row7 - 0.84}] n {vss -} det1 c6 c7
device M38 $nfet 2 0.15 1 $l5 [expr {$row7 - 2.0}] n {vss tailg} det2 c6 c7
device M39 $nfet 2 0.15 1 $l6 [expr {$row7 - 2.0}] n {tailg vss} enb c6 c7
tap_rail p -5.8 5.8 [expr {$row7 - 2.5}] c7 vss {-5.5 -0.865 5.5}

# det1 and det2 stay on m1 beside their inverters
strap [expr {$l2 + 0.22}] [expr {$row6 + 0.84}] [expr {$l2 + 0.22}] [expr {$row7 - 0.84}] -1.73 c6 det1
strap [expr {$l4 + 0.22}] [expr {$row6 + 1.68}] [expr {$l4 + 0.22}] [expr {$row7 - 0.84}] 1.73 c6 det2

# risers on m3
riser outp -3.2 {c0 c2}
riser outn 3.2 {c0 c2}
riser oap -4.0 {c0 c2 c4}
riser oan 4.0 {c0 c2 c4}
riser obp -4.8 {c0 c2 c4}
riser obn 4.8 {c0 c2 c4}
riser vrefa -6.4 {c0 c5}
riser vss -8.8 {c2 c3 c7}
riser vss 8.8 {c2 c3 c7}
riser selab -12.8 {c0 c1 c2 c4}
riser selbb 11.2 {c0 c1 c2 c4}
riser sela -12.0 {c1 c4}
riser selb 12.8 {c1 c4}
riser rst1 -20.0 {c0 c1 c2}
riser rst2 -18.3 {c0 c1 c2}
riser rstb -16.2 {c0 c1 c2}
riser det 0 {c3 c5 c6}
riser enb -3.2 {c4 c5 c6 c7}
riser tailg 3.2 {c3 c4 c5 c7}

# m2 tracks
foreach key [array names span] {
    if {[llength $span($key)] == 0} continue
    lassign [split $key ,] chan net
    set y $track($chan,$net)
    set x0 [tcl::mathfunc::min {*}$span($key)]
    set x1 [tcl::mathfunc::max {*}$span($key)]
    rect m2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
}

# port labels on their tracks, in the schematic's order, and tailg for the testbench
set index 0
foreach {net chan} {inp c3 inn c3 oap c0 oan c0 obp c0 obn c0 en c6 rst c1 sela c1 selb c1 vrefa c0 vdd c0 vss c2} {
    incr index
    set x [tcl::mathfunc::min {*}$span($chan,$net)]
    set y $track($chan,$net)
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c metal2
    port make $index
}
set x [tcl::mathfunc::min {*}$span(c3,tailg)]
rect m2 [expr {$x - 0.15}] [expr {$track(c3,tailg) - 0.15}] [expr {$x + 0.15}] [expr {$track(c3,tailg) + 0.15}]
label tailg c metal2

select top cell
gds write $::env(GDS_OUT)
quit -noprompt
