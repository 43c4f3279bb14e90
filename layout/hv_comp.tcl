# hv_comp layout from the kit's Magic device generators, written to build/layout/hv_comp.gds

units microns
snap internal
drc off
source [file join [file dirname [info script]] primitives.tcl]
cellname create hv_comp
load hv_comp

# The comparator's offset moves by about 2 mV for each fF of difference between x1 and x2,
# or d1 and d2, so the latch is drawn as an exact mirror about one axis that every array
# shares. Its trunks (s, d, x) run in a corridor on the axis, the buses of a channel mirror
# each other about strobe, foot and tail, and every stub crosses all the buses of its side
# of the channel, so that both halves see the same crossings.
set order {vbn q sqb out cn op s d1 x1 inp strobe tail foot inn x2 d2 r on cp vss vdda sq qb}
foreach {a b} {s r x1 x2 d1 d2 op on inp inn cn cp q qb} {
    set partner($a) $b
    set partner($b) $a
}

# trunk tracks left of the arrays for the nets that leave their channel; inp, inn and vbn
# stay in one channel each and are labelled on their buses
set nets {q out tail vdda cn op strobe on cp vss qb}
set index 0
foreach net $nets {
    set track($net) [expr {1.0 + 0.7 * $index}]
    incr index
}
set x_ring [expr {$track(qb) + 4.5}]
set x_start [expr {$x_ring + 3.0}]
set y 0.0

# channels of metal3 buses, drawn once every stub is in; a net used by both the row below
# and the row above gets one bus for each, so that their stubs never meet
proc in_order {netlist} {
    global order
    return [lsort -command {apply {{a b} {
        global order
        expr {[lsearch $order $a] - [lsearch $order $b]}
    }}} [lsort -unique $netlist]]
}

proc channel {name ybase parts} {
    global bus busx edge
    set i 0
    foreach {part netlist} $parts {
        foreach net [in_order $netlist] {
            set bus($name,$part,$net) [expr {$ybase + 0.9 + 0.7 * $i}]
            set busx($name,$part,$net) {}
            if {$part eq "sd" || ![info exists edge($name,$part)]} {
                set edge($name,$part) $bus($name,$part,$net)
            }
            incr i
        }
    }
    return [expr {0.9 * 2 + 0.7 * ($i - 1)}]
}

proc stub {name net x y} {
    global edge
    tap $name $net $x
    vwire m2 $x $y $edge($name,[lindex [split $net ,] 0])
}

# buses from the trunks on the left cross the whole array, and the inp and inn buses span
# each other's taps, so that both halves of the latch and of the pair see the same neighbours
proc close_channels {} {
    global bus busx track span partner x_axis x_start x_ring
    foreach key [array names bus] {
        if {[llength $busx($key)] == 0} {continue}
        lassign [split $key ,] name part net
        set y_bus $bus($key)
        set taps $busx($key)
        set other [expr {[info exists partner($net)] ? $partner($net) : ""}]
        if {[info exists track($net)]} {
            lappend taps $track($net)
            via2 $track($net) $y_bus
            lappend span($net) $y_bus
            if {$name ne "res" && $track($net) < $x_ring} {
                lappend taps [expr {2 * $x_axis - $x_start}]
            }
        } elseif {[info exists busx($name,$part,$other)]} {
            lappend taps {*}$busx($name,$part,$other)
        }
        set x_low [tcl::mathfunc::min {*}$taps]
        set x_high [tcl::mathfunc::max {*}$taps]
        hwire m3 $y_bus [expr {$x_low - 0.2}] [expr {$x_high + 0.2}]
    }
}

# MOS rows: sources and drains go up to the channel above, gates down to the one below;
# an entry ending in "mirror" has its drain on the left, for the right half of a pair, a
# corridor entry leaves room for the trunks on the axis, and a spacer balances a row
set dev(corridor,bw) 1.5
set dev(spacer,bw) 1.08

proc row_nets {row part} {
    set found {}
    foreach entry $row {
        lassign $entry key drain gate source
        if {$gate eq ""} {continue}
        if {$part eq "gate"} {lappend found $gate} else {lappend found $drain $source}
    }
    return [lsort -unique $found]
}

proc row_depth {row} {
    global dev
    set below 0.0; set above 0.0
    foreach entry $row {
        set key [lindex $entry 0]
        if {![info exists dev($key,w)]} {continue}
        set below [expr {max($below, $dev($key,w) / 2.0 + 1.5)}]
        set above [expr {max($above, $dev($key,bh) / 2.0 + 0.3)}]
    }
    return [list $below $above]
}

proc mos_row {row x0 cy gap below above} {
    global dev
    set x $x0
    foreach entry $row {
        lassign $entry key drain gate source flip
        if {[info exists dev($key,w)]} {
            set w $dev($key,w); set l $dev($key,l)
            set cx [expr {$x + $dev($key,bw) / 2.0}]
            place $key $cx $cy
            set y_sd [expr {$cy + $w / 2.0 - 0.35}]
            set sides [expr {$flip eq "mirror" ? {1 -1} : {-1 1}}]
            foreach net [list $source $drain] side $sides {
                set xs [expr {$cx + $side * ($l / 2.0 + 0.145)}]
                via1 $xs $y_sd
                stub $above sd,$net $xs $y_sd
            }
            set y_gate [expr {$cy - $w / 2.0 - 1.0}]
            vwire m1 $cx [expr {$cy - $w / 2.0 - 0.25}] $y_gate 0.23
            via1 $cx $y_gate
            stub $below gate,$gate $cx $y_gate
        }
        set x [expr {$x + $dev($key,bw) + $gap}]
    }
}

proc tap_strip {x1 x2 y diff contact} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# MOS array: rows bottom up about the axis, a channel below and above each, one ring with tap
# strips between the rows; kind n sits on the substrate, p in an nwell, iso in a p-well over
# deep nwell whose ring is the body net
proc mos_array {name rows gap kind {body vss}} {
    global y x_ring x_axis
    set y [expr {$y + ($kind eq "iso" ? 4.5 : 0.0)}]
    set y_ring [expr {$y + 0.5}]
    set y [expr {$y + 2.0}]
    set count [llength $rows]
    if {$kind eq "p"} {set body vdda}

    set placed {}
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        set sd {}
        set gates {}
        if {$k > 0} {set sd [row_nets [lindex $rows [expr {$k - 1}]] sd]}
        if {$k < $count} {set gates [row_nets [lindex $rows $k] gate]}
        if {$k == $count} {
            lappend sd $body
            if {$kind eq "iso"} {lappend sd vdda}
        }
        set height [channel $name.$k $y [list sd $sd gate $gates]]
        if {$k > 0} {lappend strips [expr {$y + 0.5}]}
        if {$k < $count} {lappend strips [expr {$y + $height - 0.5}]}
        set y [expr {$y + $height}]
        if {$k < $count} {
            set row [lindex $rows $k]
            lassign [row_depth $row] below above
            set cy [expr {$y + $below}]
            set x0 [expr {$x_axis - [row_width $row $gap] / 2.0}]
            lappend placed [list $row $x0 $cy $name.$k $name.[expr {$k + 1}]]
            set y [expr {$cy + $above}]
        }
    }
    foreach entry $placed {
        lassign $entry row x0 cy below above
        mos_row $row $x0 $cy $gap $below $above
    }
    set y_top [expr {$y + 1.5}]
    set x_right [expr {2 * $x_axis - $x_ring}]
    if {$kind eq "p"} {
        rect nwell [expr {$x_ring - 1.0}] [expr {$y_ring - 1.0}] [expr {$x_right + 1.0}] [expr {$y_top + 1.0}]
        set diff mvnsd; set contact mvnsc
    } else {
        set diff mvpsd; set contact mvpsc
    }
    ring $x_ring $y_ring $x_right $y_top $diff $contact
    foreach y_strip $strips {tap_strip $x_ring $x_right $y_strip $diff $contact}
    ring_tie $name.$count sd,$body $x_ring

    # the nwell ring overlaps the deep nwell's edge and closes the isolated p-well
    if {$kind eq "iso"} {
        set x1 [expr {$x_ring - 2.25}]; set y1 [expr {$y_ring - 2.25}]
        set x2 [expr {$x_right + 2.25}]; set y2 [expr {$y_top + 2.25}]
        rect dnwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
        foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
            rect nwell [expr {$a - 1.0}] [expr {$b - 1.0}] [expr {$c + 1.0}] [expr {$d + 1.0}]
        }
        ring $x1 $y1 $x2 $y2 mvnsd mvnsc
        ring_tie $name.$count sd,vdda $x1
        set y_top $y2
    }
    set y [expr {$y_top + 2.5}]
}

# devices
device n8l2 sky130_fd_pr__nfet_g5v0d10v5 w 8 l 2 nf 1 guard 0
device n5l8 sky130_fd_pr__nfet_g5v0d10v5 w 5 l 8 nf 1 guard 0
device n6 sky130_fd_pr__nfet_g5v0d10v5 w 6 l 0.5 nf 1 guard 0
device n8l1 sky130_fd_pr__nfet_g5v0d10v5 w 8 l 1 nf 1 guard 0
device n4 sky130_fd_pr__nfet_g5v0d10v5 w 4 l 0.5 nf 1 guard 0
device n2 sky130_fd_pr__nfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 0
device n1 sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 0
device p2 sky130_fd_pr__pfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 0
device p1 sky130_fd_pr__pfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 0
device r26 sky130_fd_pr__res_high_po_0p69 l 26.5 nx 1 guard 0
device c12 sky130_fd_pr__cap_mim_m3_1 w 12 l 12

# preamp pair: W=8 fingers ABBA with dummies, bodies on the tail
set a {n8l2 cn inp tail}
set b {n8l2 cp inn tail}
set dn {n8l2 tail tail tail}
set pair [list $dn $a $b $b $a $dn]

# tails and cascodes, the StrongARM with its buffers, and the SR latch with the output
# inverter; the right half of each latch row mirrors the left, and the corridor runs on
# through the SR rows above them
set tail {n5l8 tail vbn vss}
set cn {n6 on vdda cn}
set cp {n6 op vdda cp}
set cascodes [list $tail $cn $cp [concat $cp mirror] [concat $cn mirror] [concat $tail mirror]]
set latch_n {{n1 s x1 vss} {n4 x1 x2 d1} {n8l1 d1 op foot} {n2 foot strobe vss} corridor
    {n2 foot strobe vss mirror} {n8l1 d2 on foot mirror} {n4 x2 x1 d2 mirror} {n1 r x2 vss mirror}}
set sr_n {{n1 out qb vss} {n1 qb s vss} {n1 qb q vss} corridor
    {n1 q qb vss mirror} {n1 q r vss mirror} spacer}
set latch_p {{p2 s x1 vdda} {p1 d1 strobe vdda} {p1 x1 strobe vdda} {p2 x1 x2 vdda} corridor
    {p2 x2 x1 vdda mirror} {p1 x2 strobe vdda mirror} {p1 d2 strobe vdda mirror} {p2 r x2 vdda mirror}}
set sr_p {{p2 out qb vdda} {p2 sqb s vdda} {p2 qb q sqb} corridor
    {p2 q qb sq mirror} {p2 sq r vdda mirror} spacer}

# the common axis, and the latch's trunks on it
set width 0.0
foreach row [list $pair $cascodes $latch_n $sr_n $latch_p $sr_p] {
    set width [expr {max($width, [row_width $row 1.5])}]
}
set x_axis [expr {$x_start + $width / 2.0}]
foreach net {s d1 x1 x2 d2 r} offset {-1.75 -1.05 -0.35 0.35 1.05 1.75} {
    set track($net) [expr {$x_axis + $offset}]
}
foreach net [array names track] {set span($net) {}}

mos_array pair [list $pair] 1.5 iso tail
mos_array nmos [list $cascodes $latch_n $sr_n] 1.5 n
mos_array pmos [list $latch_p $sr_p] 1.5 p

# loads: eight horizontal segments each, ABBA four times over, with a dummy at each end.
# xrn runs from vdda at the left to on at the left, and xrp mirrors it on the right. Turns
# between neighbouring rows are jogs at the left ends, the others share two right tracks.
set length 26.5
set segments {
    vss  vss
    vdda an1
    bp1  vdda
    bp1  bp2
    an2  an1
    an2  an3
    bp3  bp2
    bp3  bp4
    an4  an3
    an4  an5
    bp5  bp4
    bp5  bp6
    an6  an5
    an6  an7
    bp7  bp6
    bp7  op
    on   an7
    vss  vss
}
set left_tracks {on vdda vss}
set right_tracks {op vdda vss {an1 an3 an5 an7} {bp2 bp4 bp6}}
# a segment cell is its length plus 4.16 um of contact heads
set cx [expr {$x_ring + 4.5 + 0.9 * ([llength $left_tracks] - 1) + ($length + 4.16) / 2.0}]

proc res_track {side net} {
    global cx length left_tracks right_tracks
    set sign [expr {$side eq "L" ? -1 : 1}]
    set k 0
    foreach entry [expr {$side eq "L" ? $left_tracks : $right_tracks}] {
        if {$net in $entry} {return [expr {$cx + $sign * ($length / 2.0 + 3.58 + 0.9 * $k)}]}
        incr k
    }
    return {}
}

set y_ring [expr {$y + 0.5}]
set height [channel res [expr {$y + 2.0}] {sd {vss vdda on op}}]
set y_segment [expr {$y + 2.0 + $height + 3.0}]
set y_first $y_segment
foreach {left_net right_net} $segments {
    place r26 $cx $y_segment 90
    foreach side {L R} net [list $left_net $right_net] sign {-1 1} {
        set x_track [res_track $side $net]
        if {$x_track ne ""} {
            hwire m1 $y_segment $x_track [expr {$cx + $sign * ($length / 2.0 + 1.0)}]
            via1 $x_track $y_segment
        }
        lappend ends($side,$net) $y_segment
    }
    set y_segment [expr {$y_segment + 2.0}]
}
set y_last [expr {$y_segment - 2.0}]

# MIM capacitors side by side over the segments, top plates out on metal4 to the on and op
# tracks, bottom plates (metal3 in the kit's cell) to the vss tracks
set y_cap [expr {($y_first + $y_last) / 2.0}]
foreach side {L R} sign {-1 1} net {on op} orient {0 h} {
    set x_cap [expr {$cx + $sign * 7.6}]
    place c12 $x_cap $y_cap $orient
    set x_track [res_track $side $net]
    set y_plate [expr {$y_cap + 3.0}]
    hwire m4 $y_plate $x_track [expr {$x_cap + $sign * 5.5}] 0.6
    via3 $x_track $y_plate
    via2 $x_track $y_plate
    lappend ends($side,$net) $y_plate
    set x_track [res_track $side vss]
    set y_plate [expr {$y_cap - 3.0}]
    hwire m3 $y_plate $x_track $x_cap 0.6
    via2 $x_track $y_plate
    lappend ends($side,vss) $y_plate
}

foreach key [array names ends] {
    lassign [split $key ,] side net
    set y_low [tcl::mathfunc::min {*}$ends($key)]
    set y_high [tcl::mathfunc::max {*}$ends($key)]
    set x_track [res_track $side $net]
    if {$x_track eq ""} {
        set sign [expr {$side eq "L" ? -1 : 1}]
        vwire m1 [expr {$cx + $sign * ($length / 2.0 + 1.04)}] $y_low $y_high
        continue
    }
    if {[info exists bus(res,sd,$net)]} {set y_low [tap res sd,$net $x_track]}
    vwire m2 $x_track $y_low $y_high
}
set x_right [expr {[res_track R bp2] + 2.0}]
set y_top [expr {$y_last + 2.0}]
ring $x_ring $y_ring $x_right $y_top mvpsd mvpsc
ring_tie res sd,vss $x_ring

close_channels

# trunks, the two of a mirrored pair over the same span, with the port labels
foreach net [array names track] {
    if {[llength $span($net)] == 0} {continue}
    set reach $span($net)
    if {[info exists partner($net)] && [info exists span($partner($net))]} {
        lappend reach {*}$span($partner($net))
    }
    set y_low [tcl::mathfunc::min {*}$reach]
    set y_high [tcl::mathfunc::max {*}$reach]
    vwire m2 $track($net) [expr {$y_low - 0.22}] [expr {$y_high + 0.22}] 0.4
}
set index 1
foreach net {vdda vss vbn strobe inp inn out} {
    if {[info exists track($net)]} {
        set x $track($net)
        set y_label [tcl::mathfunc::min {*}$span($net)]
        set layer m2
    } else {
        set key [lindex [array names bus *,$net] 0]
        set x [tcl::mathfunc::min {*}$busx($key)]
        set y_label $bus($key)
        set layer m3
    }
    box values $x $y_label $x $y_label
    label $net c $layer
    port make $index
    incr index
}

select top cell
puts "hv_comp size: [box size]"

gds write build/layout/hv_comp.gds
quit -noprompt
