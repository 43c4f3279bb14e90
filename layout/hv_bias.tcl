# hv_bias layout from the kit's Magic device generators, written to build/layout/hv_bias.gds

units microns
snap internal
drc off
source [file join [file dirname [info script]] primitives.tcl]
cellname create hv_bias
load hv_bias

# trunk tracks: one vertical metal2 track a net, left of the arrays
set nets {ena_b ena_sel vss vdda vbp vbn vbd pgate rsource startup follow emitter rdtop boost}
set index 0
foreach net $nets {
    set track($net) [expr {1.0 + 0.9 * $index}]
    set span($net) {}
    incr index
}
set x_ring [expr {$track([lindex $nets end]) + 3.0}]
set x_start [expr {$x_ring + 3.0}]
set y 0.0

# channels of metal3 buses, drawn once every stub is in
proc channel {name ybase netlist} {
    global bus busx
    set i 0
    foreach net $netlist {
        set bus($name,$net) [expr {$ybase + 0.9 + 0.8 * $i}]
        set busx($name,$net) {}
        incr i
    }
    return [expr {0.9 * 2 + 0.8 * ($i - 1)}]
}

# Stubs from the rows above and below share a channel, so a clash of two nets stops the script
proc stub {name net x y} {
    global stubs
    set y_bus [tap $name $net $x]
    set low [expr {min($y, $y_bus) - 0.2}]
    set high [expr {max($y, $y_bus) + 0.2}]
    foreach other [array names stubs $name,*] {
        foreach {x_other low_other high_other} $stubs($other) {
            if {[lindex [split $other ,] end] ne $net && abs($x - $x_other) < 0.55 && $low < $high_other && $low_other < $high} {
                error "stub clash in channel $name: $net at $x against [lindex [split $other ,] end] at $x_other"
            }
        }
    }
    lappend stubs($name,$net) $x $low $high
    vwire m2 $x $y $y_bus
}

proc close_channels {} {
    global bus busx track span
    foreach key [array names bus] {
        set net [lindex [split $key ,] 1]
        if {[llength $busx($key)] == 0} {continue}
        set y_bus $bus($key)
        set x_end [expr {max($track($net), [tcl::mathfunc::max {*}$busx($key)])}]
        hwire m3 $y_bus [expr {$track($net) - 0.2}] [expr {$x_end + 0.2}]
        via2 $track($net) $y_bus
        lappend span($net) $y_bus
    }
}

# MOS rows: sources and drains go up to the channel above, gates down to the one below
proc row_nets {row part} {
    set found {}
    foreach entry $row {
        lassign $entry key drain gate source
        if {$part eq "gate"} {lappend found $gate} else {lappend found $drain $source}
    }
    return [lsort -unique $found]
}

# buses of the row below at the bottom of a channel, those of the row above at the top,
# so that stubs from the two rows rarely cross
proc channel_order {lower upper} {
    set order {}
    foreach net $lower {if {$net ni $upper} {lappend order $net}}
    foreach net $lower {if {$net in $upper} {lappend order $net}}
    foreach net $upper {if {$net ni $lower} {lappend order $net}}
    return $order
}

proc row_depth {row} {
    global dev
    set below 0.0; set above 0.0
    foreach entry $row {
        set key [lindex $entry 0]
        set below [expr {max($below, $dev($key,w) / 2.0 + 1.5)}]
        set above [expr {max($above, $dev($key,bh) / 2.0 + 0.3)}]
    }
    return [list $below $above]
}

# On a 0.42 um device the contact pad is centred, so the via stays clear of the gate strips
proc mos_row {row x0 cy gap below above} {
    global dev
    set x $x0
    foreach entry $row {
        lassign $entry key drain gate source
        set w $dev($key,w); set l $dev($key,l)
        set cx [expr {$x + $dev($key,bw) / 2.0}]
        place $key $cx $cy
        set y_sd [expr {$cy + max(0.0, $w / 2.0 - 0.35)}]
        foreach net [list $source $drain] side {-1 1} {
            set xs [expr {$cx + $side * ($l / 2.0 + 0.145)}]
            via1 $xs $y_sd
            connect $above $net $xs $y_sd
        }
        set y_gate [expr {$cy - $w / 2.0 - 1.0}]
        vwire m1 $cx [expr {$cy - $w / 2.0 - 0.25}] $y_gate 0.23
        via1 $cx $y_gate
        connect $below $gate $cx $y_gate
        set x [expr {$x + $dev($key,bw) + $gap}]
    }
}

# Nets that an array keeps local are joined on metal2 in a straight line (or an L between two
# points), and reach a trunk
# by one stub ("stub") or never ("alone"). They are for the small boost and start-up nodes,
# whose wiring would otherwise outweigh their devices.
proc connect {name net x y} {
    global local points
    if {![info exists local($net)]} {
        stub $name $net $x $y
        return
    }
    if {$local($net) eq "stub" && ![info exists points($net)]} {stub $name $net $x $y}
    lappend points($net) [list $x $y]
}

proc join_local {} {
    global local points
    foreach net [array names points] {
        set xs [lsort -unique -real [lmap point $points($net) {lindex $point 0}]]
        set ys [lsort -unique -real [lmap point $points($net) {lindex $point 1}]]
        if {[llength $xs] == 1} {
            vwire m2 [lindex $xs 0] [lindex $ys 0] [lindex $ys end]
        } elseif {[llength $ys] == 1} {
            hwire m2 [lindex $ys 0] [lindex $xs 0] [lindex $xs end]
        } elseif {[llength $points($net)] == 2} {
            ell $points($net)
        } else {
            error "local net $net is not in one line"
        }
    }
    array unset local
    array unset points
}

# two points joined by an L, across at the lower one and then up at the other
proc ell {points} {
    lassign [lsort -real -index 1 $points] lower upper
    lassign $lower x_low y_low
    lassign $upper x_high y_high
    hwire m2 $y_low [expr {min($x_low, $x_high) - 0.15}] [expr {max($x_low, $x_high) + 0.15}]
    vwire m2 $x_high $y_low $y_high
}

proc tap_strip {y_strip x1 x2 diff contact} {
    rect $diff $x1 [expr {$y_strip - 0.25}] $x2 [expr {$y_strip + 0.25}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y_strip - 0.085}] [expr {$x2 - 0.3}] [expr {$y_strip + 0.085}]
    rect li $x1 [expr {$y_strip - 0.1}] $x2 [expr {$y_strip + 0.1}]
}

# MOS array: rows bottom up, a channel below and above each, one ring tied to body, one nwell
# for PMOS; options are local nets and the rows' alignment (centre or left)
proc mos_array {name rows gap kind body {options {}}} {
    global y x_ring x_start local
    set options [dict merge {local {} align centre} $options]
    array set local [dict get $options local]
    set y_ring [expr {$y + 0.5}]
    set y [expr {$y + 2.0}]
    set width 0.0
    foreach row $rows {set width [expr {max($width, [row_width $row $gap])}]}
    set count [llength $rows]

    set placed {}
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        set lower {}; set upper {}
        if {$k > 0} {set lower [row_nets [lindex $rows [expr {$k - 1}]] sd]}
        if {$k < $count} {set upper [row_nets [lindex $rows $k] gate]}
        if {$k == $count} {set lower [lsort -unique [concat $lower $body]]}
        set height [channel $name.$k $y [channel_order $lower $upper]]
        if {$k > 0} {lappend strips [expr {$y + 0.5}]}
        if {$k < $count} {lappend strips [expr {$y + $height - 0.5}]}
        set y [expr {$y + $height}]
        if {$k < $count} {
            set row [lindex $rows $k]
            lassign [row_depth $row] below above
            set cy [expr {$y + $below}]
            set x0 $x_start
            if {[dict get $options align] eq "centre"} {
                set x0 [expr {$x_start + ($width - [row_width $row $gap]) / 2.0}]
            }
            lappend placed [list $row $x0 $cy $name.$k $name.[expr {$k + 1}]]
            set y [expr {$cy + $above}]
        }
    }
    foreach entry $placed {
        lassign $entry row x0 cy below above
        mos_row $row $x0 $cy $gap $below $above
    }
    join_local
    set y_top [expr {$y + 1.5}]
    set x_right [expr {$x_start + $width + 2.5}]
    if {$kind eq "p"} {
        rect nwell [expr {$x_ring - 1.0}] [expr {$y_ring - 1.0}] [expr {$x_right + 1.0}] [expr {$y_top + 1.0}]
        set diff mvnsd; set contact mvnsc
    } else {
        set diff mvpsd; set contact mvpsc
    }
    ring $x_ring $y_ring $x_right $y_top $diff $contact

    # tap strips along every row keep each diffusion within the latch-up distance of a tap
    foreach y_strip $strips {tap_strip $y_strip $x_ring $x_right $diff $contact}
    set y [expr {$y_top + 4.0}]
    ring_tie $name.$count $body $x_ring
}

# the kit's PNP has its emitter on metal1 at the centre and the base and collector rings
# on li; both rings go to vss here, tied on the right
proc pnp {name emitter} {
    global y x_start
    set x0 [expr {$x_start + 20.0}]
    set y_cell [expr {$y + 1.0}]
    set y [expr {$y_cell + 8.0}]
    set height [channel $name $y [list vss $emitter]]
    pnp_cell $name $name $emitter $x0 $y_cell
    set y [expr {$y + $height + 2.0}]
}

# devices
device p25l2 sky130_fd_pr__pfet_g5v0d10v5 w 25 l 2 nf 1 guard 0
device p20l4 sky130_fd_pr__pfet_g5v0d10v5 w 20 l 4 nf 1 guard 0
device p4l4 sky130_fd_pr__pfet_g5v0d10v5 w 4 l 4 nf 1 guard 0
device p2l1 sky130_fd_pr__pfet_g5v0d10v5 w 2 l 1 nf 1 guard 0
device p1l1 sky130_fd_pr__pfet_g5v0d10v5 w 1 l 1 nf 1 guard 0
device p2inv sky130_fd_pr__pfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 0
device p1l20 sky130_fd_pr__pfet_g5v0d10v5 w 1 l 20 nf 1 guard 0 topc 0
device pweak sky130_fd_pr__pfet_g5v0d10v5 w 0.42 l 20 nf 1 guard 0
device n5l8 sky130_fd_pr__nfet_g5v0d10v5 w 5 l 8 nf 1 guard 0
device n4l4 sky130_fd_pr__nfet_g5v0d10v5 w 4 l 4 nf 1 guard 0
device n2l1 sky130_fd_pr__nfet_g5v0d10v5 w 2 l 1 nf 1 guard 0
device n4l1 sky130_fd_pr__nfet_g5v0d10v5 w 4 l 1 nf 1 guard 0
device n1l1 sky130_fd_pr__nfet_g5v0d10v5 w 1 l 1 nf 1 guard 0
device n1inv sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 0
device nptat sky130_fd_pr__nfet_g5v0d10v5 w 1 l 12.8 nf 1 guard 0
device nweak sky130_fd_pr__nfet_g5v0d10v5 w 0.42 l 20 nf 1 guard 0
device nsense sky130_fd_pr__nfet_g5v0d10v5 w 0.42 l 8 nf 1 guard 0
device rd sky130_fd_pr__res_high_po_0p35 l 96.6 nx 1 guard 0
device rb sky130_fd_pr__res_high_po_0p35 l 15.8 nx 1 guard 0
device rfill sky130_fd_pr__res_high_po_0p35 l 34.74 nx 1 guard 0

# R_D and R_B: straight horizontal segments at a 1.2 um pitch, so the implants merge. R_D runs
# as a chain bottom up, its links alternating between short metal2 columns at either end.
# R_B sits in the middle row between two fill dummies, with full-length dummies at both ends.
# Segments are never bent, because Magic extracts a generator's snake about 2 % short.
set segment_rows {
    dummy
    {rd rdtop rd1} {rd rd2 rd1} {rd rd2 rd3} {rd rd4 rd3} {rd rd4 rd5} {rd rd6 rd5}
    middle
    {rd rd6 rd7} {rd rd8 rd7} {rd rd8 rd9} {rd rd10 rd9} {rd rd10 rd11} {rd vss rd11}
    dummy
}
set pitch 1.2
set gap 1.5
# a segment cell is its length plus 4.16 um of contact heads, whose metal centre is 1 um in
set x_left [expr {$x_start + 4.0}]
set x_right [expr {$x_left + 96.6 + 4.16}]
set x_ring_right [expr {$x_right + 4.0}]
set column(L) [expr {$x_left - 1.5}]
set column(R) [expr {$x_right + 1.5}]
set y_ring [expr {$y + 0.5}]
set height [channel res [expr {$y + 2.0}] {vss vdda rsource rdtop}]
set y_first [expr {$y + 2.0 + $height + 3.0}]

proc segment {key x_cell y_row} {
    global dev
    set length [expr {$dev($key,bh)}]
    place $key [expr {$x_cell + $length / 2.0}] $y_row 90
    return [list [expr {$x_cell + 1.0}] [expr {$x_cell + $length - 1.0}]]
}

proc to_ring {x_head x_ring y_row} {
    hwire m1 $y_row $x_head $x_ring
    mcon $x_ring $y_row
}

set k 0
foreach entry $segment_rows {
    set y_row [expr {$y_first + $pitch * $k}]
    if {$entry eq "dummy"} {
        lassign [segment rd $x_left $y_row] head_left head_right
        to_ring $head_left $x_ring $y_row
        to_ring $head_right $x_ring_right $y_row
    } elseif {$entry eq "middle"} {
        # the fills' inner heads reach their outer ones on metal2, over their own bodies
        lassign [segment rfill $x_left $y_row] fill_outer fill_inner
        set x_rb [expr {$x_left + $dev(rfill,bh) + $gap}]
        lassign [segment rb $x_rb $y_row] rb_left rb_right
        lassign [segment rfill [expr {$x_rb + $dev(rb,bh) + $gap}] $y_row] fill_inner_right fill_outer_right
        foreach {outer inner x_tie} [list $fill_outer $fill_inner $x_ring $fill_outer_right $fill_inner_right $x_ring_right] {
            to_ring $outer $x_tie $y_row
            via1 $outer $y_row
            via1 $inner $y_row
            hwire m2 $y_row $outer $inner
        }
        foreach x_head [list $rb_left $rb_right] net {vdda rsource} {
            via1 $x_head $y_row
            stub res $net $x_head $y_row
        }
    } else {
        lassign $entry key left_net right_net
        lassign [segment $key $x_left $y_row] head_left head_right
        foreach side {L R} net [list $left_net $right_net] x_head [list $head_left $head_right] x_tie [list $x_ring $x_ring_right] {
            if {$net eq "vss"} {
                to_ring $x_head $x_tie $y_row
            } elseif {$net eq "rdtop"} {
                via1 $x_head $y_row
                stub res rdtop $x_head $y_row
            } else {
                hwire m1 $y_row $x_head $column($side)
                via1 $column($side) $y_row
                lappend link($side,$net) $y_row
            }
        }
    }
    incr k
}
foreach key [array names link] {
    set side [lindex [split $key ,] 0]
    vwire m2 $column($side) [tcl::mathfunc::min {*}$link($key)] [tcl::mathfunc::max {*}$link($key)]
}
set y_top [expr {$y_first + $pitch * ($k - 1) + 3.0}]
ring $x_ring $y_ring $x_ring_right $y_top mvpsd mvpsc
ring_tie res vss $x_ring
set y [expr {$y_top + 1.5}]

# DAC reference PNP
pnp xqref emitter

# beta multiplier: W=25 fingers, the reference between the two halves of the degenerated
# units, each in its own well because their bodies sit on rsource
set dd {p25l2 rsource rsource rsource}
set unit {p25l2 vbn pgate rsource}
set degenerated [list $dd {*}[lrepeat 8 $unit] $dd]
mos_array deg_low [list $degenerated] 1.5 p rsource
set dp {p25l2 vdda vdda vdda}
mos_array reference [list [list $dp {*}[lrepeat 4 {p25l2 pgate pgate vdda}] $dp]] 1.5 p vdda
mos_array deg_high [list $degenerated] 1.5 p rsource

# The start-up and boost nodes are each pulled by well under 1 uA, so their wiring must stay
# within a few fF of their devices: the arrays from here up are stacked and aligned left so
# that their trunks and buses stay short.

# PMOS on vdda: vbp diode with dummies, then the start-up pull-up and the emitter feed
set dp {p20l4 vdda vdda vdda}
set small {{pweak pull vbn startup} {pweak vdda vbn pull} {p4l4 follow vbp vdda}}
mos_array pmos [list [list $dp {p20l4 vbp vbp vdda} $dp] $small] 1.5 p vdda {local {pull alone} align left}

# NMOS: start-up, the vbn family, the follower pair side by side, then boost sense, the sleep
# inverter and the vbn clamp. The injector is drawn with pgate on its left, so that its gate
# switch fits between it and the sense device and the start-up node's taps stay close together.
set start {{n2l1 inject startup pgate} {n4l1 vss ena_sel inject} {nsense vss vbn startup}}
set dn {n5l8 vss vss vss}
set family [list $dn {n5l8 pgate vbn vss} {n5l8 vbn vbn vss} {n5l8 vbp vbn vss} $dn]
set dn {n4l4 vss vss vss}
set followers [list $dn {n4l4 follow follow emitter} {n4l4 vbd follow rdtop} $dn]
set sense {{nweak sink vbn boost} {nweak vss vbn sink} {nptat vbd vbn vss} {n1inv ena_b ena_sel vss} {n1l1 vbn ena_b vss} {n1l1 follow ena_b vss}}
mos_array nmos [list $start $family $followers $sense] 1.5 n vss {local {sink alone inject alone} align left}

# boost pull-down, then the sleep pull-ups and the inverter's PMOS, clear of the matched arrays
set sleep {{p1l1 vdda ena_sel boost} {p1l1 vbd ena_sel vdda} {p1l1 pgate ena_sel vdda} {p1l1 vbp ena_sel vdda} {p2inv ena_b ena_sel vdda}}
mos_array boost [list [list {p2l1 vss boost vbd} {*}$sleep]] 1.5 p vdda {align left}

# vbd diode: 51 units (d) about one centre with spares (x), and the 8 boost sense units (s)
# in the first column with their boost side outward, all inside a ring of dummies
set dac_table {
    s x d d d d d x
    s d d d d d d d
    s d d d d d d d
    s d d d d d d d
    s d d d x d d d
    s d d d d d d d
    s d d d d d d d
    s x d d d d d x
}
set dp {p1l20 vdda vdda vdda}
set units [dict create d {p1l20 vbd vbd vdda} s {p1l20 vdda vbd boost} x $dp]
set dac_rows [list [lrepeat 10 $dp]]
for {set i 0} {$i < 8} {incr i} {
    set row [list $dp]
    foreach slot [lrange $dac_table [expr {8 * $i}] [expr {8 * $i + 7}]] {lappend row [dict get $units $slot]}
    lappend row $dp
    lappend dac_rows $row
}
lappend dac_rows [lrepeat 10 $dp]
mos_array dac $dac_rows 1.5 p vdda {local {boost stub}}

close_channels

# trunks, with port labels
foreach net $nets {
    if {[llength $span($net)] == 0} {continue}
    set y_low [tcl::mathfunc::min {*}$span($net)]
    set y_high [tcl::mathfunc::max {*}$span($net)]
    vwire m2 $track($net) [expr {$y_low - 1.0}] [expr {$y_high + 0.22}] 0.4
}
set index 1
foreach net {vdda vss vbp vbn vbd ena_sel} {
    set y_label [expr {[tcl::mathfunc::min {*}$span($net)] - 0.6}]
    box values $track($net) $y_label $track($net) $y_label
    label $net c m2
    port make $index
    incr index
}

select top cell
puts "hv_bias size: [box size]"

gds write build/layout/hv_bias.gds
quit -noprompt
