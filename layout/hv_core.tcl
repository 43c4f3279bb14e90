# hv_core layout from the kit's Magic device generators, written to build/layout/hv_core.gds

units microns
snap internal
drc off
source [file join [file dirname [info script]] primitives.tcl]
cellname create hv_core
load hv_core

# trunk tracks: one vertical metal2 track a net, left of the arrays. The input pair's gates sit
# side by side, and the twin nets of the two stages are nested about da and db, so each twin
# sees its partner's wiring in a mirror. An empty track ("-") sits between nets that are not
# twins. In single-ended mode the nearest neighbours of pm, da and db, apart from da and db
# themselves, are nets of the idle stage.
set nets {vss vdda vbp vbd ea eb ec ed - ina inb - tail von - pm - dan - da db - dbn - pmn - vout
    vref dump inj
    g4 g3 g2 g1 g0 gh sign sign_b half half_b mag4 mag4_b mag3 mag3_b
    mag2 mag2_b mag1 mag1_b mag0 mag0_b fd_sel fd_sel_b pair_sel pair_sel_b ena_sel ena_sel_b
    rsup rgnd}
set index 0
foreach net $nets {
    if {$net ne "-"} {
        set track($net) [expr {1.0 + 0.9 * $index}]
        set span($net) {}
    }
    incr index
}
set nets [lsearch -all -inline -not -exact $nets -]
foreach {net partner} {ina inb vout von pm pmn da db dan dbn} {
    set twin($net) $partner
    set twin($partner) $net
}
set x_ring [expr {$track([lindex $nets end]) + 3.0}]
set x_start [expr {$x_ring + 3.0}]
set y 0.0

# nets in trunk order, which is also the order of the buses in a channel
proc by_track {netlist} {
    global track
    return [lsort -command {apply {{a b} {
        global track
        expr {$track($a) < $track($b) ? -1 : $track($a) > $track($b)}
    }}} $netlist]
}

# channels of metal3 buses, drawn once every stub is in; a net listed twice takes its later
# place. A twin brings its partner's bus along, a stub if the partner has no device there, and
# is kept one empty slot away from any net but its partner, as on the trunks.
proc channel {name ybase netlist} {
    global bus busx twin
    set kept {}
    foreach net $netlist {
        set kept [lsearch -all -inline -not -exact $kept $net]
        lappend kept $net
    }
    set slots {}
    foreach net $kept {
        set group [list $net]
        if {[info exists twin($net)] && $twin($net) ni $kept} {
            set group [by_track [list $net $twin($net)]]
        }
        set last [lindex $slots end]
        if {[llength $slots] > 0 && ([info exists twin($net)] || [info exists twin($last)])} {
            lappend slots ""
        }
        lappend slots {*}$group
    }
    set i 0
    foreach net $slots {
        if {$net ne ""} {
            set bus($name,$net) [expr {$ybase + 0.9 + 0.8 * $i}]
            set busx($name,$net) {}
        }
        incr i
    }
    return [expr {0.9 * 2 + 0.8 * ($i - 1)}]
}

# a metal2 stub onto its bus; where two stubs of one bus land less than 0.7 um apart, as the
# input pair's dummy gates and the feed dummies' inner terminals do on vdda, one patch of
# metal2 and metal3 covers both vias, so that no notch is left between their pads
proc stub {name net x y} {
    global bus busx
    set y_bus $bus($name,$net)
    foreach x_other $busx($name,$net) {
        set distance [expr {abs($x_other - $x)}]
        if {$distance > 0.0 && $distance < 0.7} {
            rect m2 [expr {min($x, $x_other) - 0.22}] [expr {$y_bus - 0.22}] [expr {max($x, $x_other) + 0.22}] [expr {$y_bus + 0.22}]
            rect m3 [expr {min($x, $x_other) - 0.2}] [expr {$y_bus - 0.2}] [expr {max($x, $x_other) + 0.2}] [expr {$y_bus + 0.2}]
        }
    }
    tap $name $net $x
    vwire m2 $x $y $y_bus
}

# twins' buses end together
proc close_channels {} {
    global bus busx track span twin
    foreach key [array names bus] {
        lassign [split $key ,] name net
        set y_bus $bus($key)
        set ends [concat $track($net) $busx($key)]
        if {[info exists twin($net)] && [info exists busx($name,$twin($net))]} {
            lappend ends {*}$busx($name,$twin($net))
        }
        set x_end [tcl::mathfunc::max {*}$ends]
        hwire m3 $y_bus [expr {$track($net) - 0.2}] [expr {$x_end + 0.2}]
        via2 $track($net) $y_bus
        lappend span($net) $y_bus
    }
}

# MOS rows: sources and drains go up to the channel above, gates down to the one below. A
# dummy marked "strapped" has its gate tied to both strips by a bar of metal1 along its foot.
proc row_nets {row part} {
    set found {}
    foreach entry $row {
        lassign $entry key drain gate source strapped
        if {$part ne "gate"} {
            lappend found $drain $source
        } elseif {$strapped eq ""} {
            lappend found $gate
        }
    }
    return [by_track [lsort -unique $found]]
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

proc mos_row {row x0 cy gap below above} {
    global dev
    set x $x0
    foreach entry $row {
        lassign $entry key drain gate source strapped
        set w $dev($key,w); set l $dev($key,l)
        set cx [expr {$x + $dev($key,bw) / 2.0}]
        place $key $cx $cy
        set y_sd [expr {$cy + $w / 2.0 - 0.35}]
        foreach net [list $source $drain] side {-1 1} {
            set xs [expr {$cx + $side * ($l / 2.0 + 0.145)}]
            via1 $xs $y_sd
            stub $above $net $xs $y_sd
        }
        if {$strapped ne ""} {
            strap $key $cx $cy
        } else {
            set y_gate [expr {$cy - $w / 2.0 - 1.0}]
            vwire m1 $cx [expr {$cy - $w / 2.0 - 0.25}] $y_gate 0.23
            via1 $cx $y_gate
            stub $below $gate $cx $y_gate
        }
        set x [expr {$x + $dev($key,bw) + $gap}]
    }
}

proc strap {key cx cy} {
    global dev
    set half_l [expr {$dev($key,l) / 2.0 + 0.26}]
    set y_foot [expr {$cy - $dev($key,w) / 2.0}]
    rect m1 [expr {$cx - $half_l}] [expr {$y_foot - 0.45}] [expr {$cx + $half_l}] [expr {$y_foot + 0.1}]
}

# MOS array: rows bottom up, a channel below and above each, one ring, one nwell for PMOS
proc mos_array {name rows gap kind} {
    global y x_ring x_start
    set y_ring [expr {$y + 0.5}]
    set y [expr {$y + 2.0}]
    set width 0.0
    foreach row $rows {set width [expr {max($width, [row_width $row $gap])}]}
    set count [llength $rows]
    set supply [expr {$kind eq "p" ? "vdda" : "vss"}]

    set placed {}
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        set nets {}
        if {$k > 0} {set nets [row_nets [lindex $rows [expr {$k - 1}]] sd]}
        if {$k < $count} {set nets [concat $nets [row_nets [lindex $rows $k] gate]]}
        set height [channel $name.$k $y $nets]
        if {$k > 0} {lappend strips [expr {$y + 0.5}]}
        if {$k < $count} {lappend strips [expr {$y + $height - 0.5}]}
        set y [expr {$y + $height}]
        if {$k < $count} {
            set row [lindex $rows $k]
            lassign [row_depth $row] below above
            set cy [expr {$y + $below}]
            set x0 [expr {$x_start + ($width - [row_width $row $gap]) / 2.0}]
            lappend placed [list $row $x0 $cy $name.$k $name.[expr {$k + 1}]]
            set y [expr {$cy + $above}]
        }
    }
    foreach entry $placed {
        lassign $entry row x0 cy below above
        mos_row $row $x0 $cy $gap $below $above
    }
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
    foreach y_strip $strips {
        rect $diff $x_ring [expr {$y_strip - 0.25}] $x_right [expr {$y_strip + 0.25}]
        rect $contact [expr {$x_ring + 0.3}] [expr {$y_strip - 0.085}] [expr {$x_right - 0.3}] [expr {$y_strip + 0.085}]
        rect li $x_ring [expr {$y_strip - 0.1}] $x_right [expr {$y_strip + 0.1}]
    }
    set y [expr {$y_top + 4.0}]
    ring_tie $name.$count $supply $x_ring
}

# transducers side by side at one end of the cell, all in one orientation, with one channel
# on the given side; each entry is a name and its emitter net, the first entry leftmost. The
# kit's cell has the emitter on metal1 at its centre and the base and collector rings on li,
# tied here on the right.
proc transducers {name entries side} {
    global y x_start
    set emitters {}
    foreach {cell emitter} $entries {lappend emitters $emitter}
    if {$side eq "above"} {
        set y_cell [expr {$y + 1.0}]
        set y [expr {$y_cell + 8.0}]
        set height [channel $name $y [concat vss $emitters]]
        set y_next [expr {$y + $height + 2.0}]
    } else {
        set height [channel $name [expr {$y + 1.0}] [concat vss $emitters]]
        set y_cell [expr {$y + 1.0 + $height + 2.0}]
        set y_next [expr {$y_cell + 8.0}]
    }
    set x0 [expr {$x_start + 20.0}]
    foreach {cell emitter} $entries {
        pnp_cell $name $cell $emitter $x0 $y_cell
        set x0 [expr {$x0 + 10.0}]
    }
    set y $y_next
}

# devices
device p20l4 sky130_fd_pr__pfet_g5v0d10v5 w 20 l 4 nf 1 guard 0
device p25l2 sky130_fd_pr__pfet_g5v0d10v5 w 25 l 2 nf 1 guard 0
device p20l8 sky130_fd_pr__pfet_g5v0d10v5 w 20 l 8 nf 1 guard 0
device n8l8 sky130_fd_pr__nfet_g5v0d10v5 w 8 l 8 nf 1 guard 0
device p1l20 sky130_fd_pr__pfet_g5v0d10v5 w 1 l 20 nf 1 guard 0
device n1sw sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 0
device n2sw sky130_fd_pr__nfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 0
device n1l1 sky130_fd_pr__nfet_g5v0d10v5 w 1 l 1 nf 1 guard 0
device p1l1 sky130_fd_pr__pfet_g5v0d10v5 w 1 l 1 nf 1 guard 0
device p2inv sky130_fd_pr__pfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 0
device n1inv sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 0
device r175 sky130_fd_pr__res_high_po_1p41 l 175 nx 1 guard 0
device r145 sky130_fd_pr__res_high_po_1p41 l 145 nx 1 guard 0

# transducers xqa and xqc at the bottom end, xqc on the right; xqb and xqd take the same
# places at the top end, so each end holds one transducer of each pair
transducers xqa {xqa ea xqc ec} above

# feeds and tail, then the input pair ABBA with dummies; the second pair's feeds sit outside
# the first pair's, so each pair's two feeds are mirror images about the row's centre
set dp {p20l4 vdda vdda vdda}
set feeds [list $dp {p20l4 ec vbp vdda} {p20l4 ea vbp vdda} {p20l4 tail vbp vdda} {p20l4 tail vbp vdda} \
    {p20l4 eb vbp vdda} {p20l4 ed vbp vdda} $dp]
set a {p25l2 da ina tail}
set b {p25l2 db inb tail}
set dp {p25l2 vdda vdda vdda}
set pair [list $dp $a $b $b $a $a $b $b $a $dp]
mos_array pair [list $feeds $pair] 1.5 p

# third mirror (a, b) and the second stage's (c, d) in one row, four W=20 fingers each,
# ABCD DCBA twice, so all four share the row's centre and both stages see one gradient
set a {p20l8 pm pm vdda}
set b {p20l8 vout pm vdda}
set c {p20l8 pmn pmn vdda}
set d {p20l8 von pmn vdda}
set dp {p20l8 vdda vdda vdda strapped}
mos_array mirror [list [list $dp $a $b $c $d $d $c $b $a $a $b $c $d $d $c $b $a $dp]] 1.5 p

# load diodes and both stages' B = 4 copies, W=8 fingers in two rows about one centre, dump
# diode at the ends; each copy group sits at the same mean distance from the diodes
set load_a {n8l8 da da vss}
set load_b {n8l8 db db vss}
set copy_a {n8l8 pm da vss}
set copy_b {n8l8 vout db vss}
set copy_c {n8l8 pmn dbn vss}
set copy_d {n8l8 von dan vss}
set dump {n8l8 dump dump vss}
set dn {n8l8 vss vss vss}
set side [list $copy_a $copy_b $copy_c $copy_d $copy_d $copy_c $copy_b $copy_a]
set lower [concat [list $dn $dump] $side [list $load_a $load_b] $side [list $dn $dn]]
set side [list $copy_b $copy_a $copy_d $copy_c $copy_c $copy_d $copy_a $copy_b]
set upper [concat [list $dn $dn] $side [list $load_b $load_a] $side [list $dump $dn]]
mos_array loads [list $lower $upper] 1.5 n

# bit inverters and the NMOS steering switches
set inverters {}
foreach bit {sign mag4 mag3 mag2 mag1 mag0 half} {lappend inverters [list n1inv ${bit}_b $bit vss]}
set switches {}
foreach bit {4 3 2 1 0 h} {
    set control [expr {$bit eq "h" ? "half" : "mag$bit"}]
    lappend switches [list n1sw inj $control g$bit] [list n1sw dump ${control}_b g$bit]
}
lappend switches {n1sw da sign_b inj} {n1sw db sign inj}

# mode switches side by side, so both sides leak alike, and the fd_sel inverter
lappend switches {n1l1 dan fd_sel da} {n1l1 dbn fd_sel db} {n1l1 dan fd_sel_b vss} {n1l1 dbn fd_sel_b vss}
lappend inverters {n1inv fd_sel_b fd_sel vss}

# pair switches side by side, so both sides leak alike, and the pair_sel inverter
lappend switches {n2sw ina pair_sel_b ea} {n2sw inb pair_sel_b eb} {n2sw ina pair_sel ec} {n2sw inb pair_sel ed}
lappend inverters {n1inv pair_sel_b pair_sel vss}

# divider switch at vss and the ena_sel inverter
lappend switches {n2sw rgnd ena_sel vss} {n2sw rgnd ena_sel vss} {n2sw rgnd ena_sel vss} {n2sw rgnd ena_sel vss}
lappend inverters {n1inv ena_sel_b ena_sel vss}
mos_array switches_n [list $switches $inverters] 1.5 n

set inverters {}
foreach bit {sign mag4 mag3 mag2 mag1 mag0 half} {lappend inverters [list p2inv ${bit}_b $bit vdda]}
lappend inverters {p2inv fd_sel_b fd_sel vdda} {p1l1 pmn fd_sel vdda} {p2inv pair_sel_b pair_sel vdda}
lappend inverters {p2inv ena_sel_b ena_sel vdda}

# divider switch at vdda
for {set k 0} {$k < 12} {incr k} {lappend inverters {p2inv rsup ena_sel_b vdda}}
mos_array inverters_p [list $inverters] 1.5 p

# DAC: 8 x 8 units about one centre inside a ring of dummies; h is the half unit, x a spare dummy
set dac_table {
    4 3 4 3 4 3 4 3
    3 4 2 4 3 4 2 4
    4 3 4 0 4 2 4 2
    3 4 1 4 h 4 1 4
    4 1 4 x 4 1 4 3
    2 4 2 4 0 4 3 4
    4 2 4 3 4 2 4 3
    3 4 3 4 3 4 3 4
}
set dp {p1l20 vdda vdda vdda}
set dac_rows [list [lrepeat 10 $dp]]
for {set i 0} {$i < 8} {incr i} {
    set row [list $dp]
    foreach group [lrange $dac_table [expr {8 * $i}] [expr {8 * $i + 7}]] {
        lappend row [expr {$group eq "x" ? $dp : [list p1l20 g$group vbd vdda]}]
    }
    lappend row $dp
    lappend dac_rows $row
}
lappend dac_rows [lrepeat 10 $dp]
mos_array dac $dac_rows 1.5 p

# both R_L and the divider: horizontal segments, each row its cell and the nets at its left
# and right ends. RT and RB are four 175 um segments each, interleaved about the centre, and
# each R_L is two 145 um halves in the two outer rows at either end, ABBA, so the two share
# the centre. The segments are never bent, because Magic extracts a generator's snake about
# 2 % short of its drawn length.
set segments {
    r175 vss  vss
    r145 vout rlm
    r145 von  rlmn
    r175 rsup rt12
    r175 vref rb12
    r175 rb23 rb12
    r175 rt23 rt12
    r175 rt23 rt34
    r175 rb23 rb34
    r175 rgnd rb34
    r175 vref rt34
    r145 vref rlmn
    r145 vref rlm
    r175 vss  vss
}
set left_tracks {vref vdda vss vout von rt23 rb23 rsup rgnd}
set right_tracks {rt12 rt34 rb12 rb34 rlm rlmn vss}
set x_left [expr {$x_start + 17.0}]
# a segment cell is its length plus 4.16 um of contact heads
set x_right [expr {$x_left + 175 + 4.16}]
set y_ring [expr {$y + 0.5}]
set height [channel res [expr {$y + 2.0}] {vss vref vout von rsup rgnd}]
set y_segment [expr {$y + 2.0 + $height + 3.0}]
set y_rows $y_segment
foreach {key left_net right_net} $segments {
    set length [expr {$key eq "r175" ? 175 : 145}]
    set cx [expr {$x_left + ($length + 4.16) / 2.0}]
    place $key $cx $y_segment 90
    set x_end_left [expr {$cx - $length / 2.0 - 1.0}]
    set x_end_right [expr {$cx + $length / 2.0 + 1.0}]
    set k [lsearch $left_tracks $left_net]
    set x_track [expr {$x_left - 1.5 - 0.9 * $k}]
    hwire m1 $y_segment $x_track $x_end_left
    via1 $x_track $y_segment
    lappend ends(L,$left_net) $y_segment
    set k [lsearch $right_tracks $right_net]
    set x_track [expr {$x_right + 1.5 + 0.9 * $k}]
    hwire m1 $y_segment $x_end_right $x_track
    via1 $x_track $y_segment
    lappend ends(R,$right_net) $y_segment
    set y_segment [expr {$y_segment + 3.0}]
}
foreach key [array names ends] {
    lassign [split $key ,] side net
    set k [lsearch [expr {$side eq "L" ? $left_tracks : $right_tracks}] $net]
    set x_track [expr {$side eq "L" ? $x_left - 1.5 - 0.9 * $k : $x_right + 1.5 + 0.9 * $k}]
    set y_low [tcl::mathfunc::min {*}$ends($key)]
    set y_high [tcl::mathfunc::max {*}$ends($key)]
    if {[info exists bus(res,$net)]} {
        set y_low [tap res $net $x_track]
    }
    if {$y_high > $y_low} {vwire m2 $x_track $y_low $y_high}
}

set y_top [expr {$y_segment + 1.0}]
ring $x_ring $y_ring [expr {$x_right + 8.0}] $y_top mvpsd mvpsc
ring_tie res vss $x_ring
set y [expr {$y_top + 1.5}]

# transducers xqb and xqd at the top end, in the places of xqa and xqc
transducers xqb {xqb eb xqd ed} below

close_channels

# trunks, with port and probe labels
foreach net $nets {
    if {[llength $span($net)] == 0} {continue}
    set y_low [tcl::mathfunc::min {*}$span($net)]
    set y_high [tcl::mathfunc::max {*}$span($net)]
    vwire m2 $track($net) [expr {$y_low - 1.0}] [expr {$y_high + 0.22}] 0.4
}
set index 1
foreach net {vdda vss vbp vbd sign mag4 mag3 mag2 mag1 mag0 half vout fd_sel von pair_sel ena_sel} {
    set y_label [expr {[tcl::mathfunc::min {*}$span($net)] - 0.6}]
    box values $track($net) $y_label $track($net) $y_label
    label $net c m2
    port make $index
    incr index
}
foreach net {ea eb ec ed ina inb da db vref} {
    set y_label [expr {[tcl::mathfunc::min {*}$span($net)] - 0.6}]
    box values $track($net) $y_label $track($net) $y_label
    label $net c m2
}

select top cell
puts "hv_core size: [box size]"

gds write build/layout/hv_core.gds
quit -noprompt
