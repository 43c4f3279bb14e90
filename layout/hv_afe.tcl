# hv_afe layout: the drawn analog blocks placed and wired by hand, written to build/layout/hv_afe.gds

units microns
snap internal
drc off
source [file join [file dirname [info script]] primitives.tcl]

# leaves as drawn, kept exactly as their own scripts wrote them
gds readonly true
set leaves {hv_bias hv_core hv_comp hv_cmpsel hv_outsw hv_lsup hv_lsdn}
foreach leaf $leaves {
    gds read build/layout/$leaf.gds
}

# every label of a leaf, by net, in the leaf's own frame
proc leaf_pins {leaf} {
    global pins size
    load $leaf
    select top cell
    set size($leaf) [box values]
    select area labels
    foreach name [setlabel text] spot [setlabel box] {
        lassign $spot x1 y1 x2 y2
        if {![info exists pins($leaf,$name)]} {set pins($leaf,$name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]}
    }
    select clear
}
foreach leaf $leaves {leaf_pins $leaf}

cellname create hv_afe
load hv_afe

# an instance with its leaf's origin at x y, mirrored left to right with flip
proc put {instance leaf x y {flip 0}} {
    global at size
    box values 0 0 0 0
    getcell $leaf [expr {$flip ? "h" : "0"}] child 0 0 parent $x $y
    identify $instance
    set at($instance) [list $leaf $x $y $flip]
    lassign $size($leaf) x1 y1 x2 y2
    if {$flip} {
        return [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# a leaf's pin in hv_afe's frame
proc pin {instance net} {
    global at pins
    lassign $at($instance) leaf x y flip
    lassign $pins($leaf,$net) px py
    return [list [expr {$flip ? $x - $px : $x + $px}] [expr {$y + $py}]]
}

# The channel under the blocks holds one metal3 track a net. A pin reaches its track by a
# metal2 wire straight down (or up from the row below the channel), so metal2 only runs
# vertically and metal3 only horizontally, as inside the blocks.
proc drop {instance net {track_net ""}} {
    global track reach
    if {$track_net eq ""} {set track_net $net}
    lassign [pin $instance $net] x y
    set y_track $track($track_net)
    vwire m2 $x [expr {min($y, $y_track) - 0.2}] [expr {max($y, $y_track) + 0.2}] 0.3
    via2 $x $y_track
    lappend reach($track_net) $x
}

proc close_tracks {} {
    global track reach width_of
    foreach net [array names reach] {
        set xs $reach($net)
        hwire m3 $track($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $width_of($net)
    }
}

# A pin of the small cells beside the comparator is taken up to metal4 and down to its
# track, because their pins lie inside them. Their select pins are on metal3 buses 0.4 um
# wide, where the via3 pad stays within the bus. With a jog the metal4 first turns to x_jog.
proc drop4 {instance net track_net {x_jog ""}} {
    global track reach
    lassign [pin $instance $net] x y
    set y_track $track($track_net)
    if {$net ni {fd_sel en}} {
        via2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    }
    pad via3 $x $y 0.16
    pad m4 $x $y 0.165
    if {$x_jog ne ""} {
        hwire m4 $y [expr {min($x, $x_jog) - 0.165}] [expr {max($x, $x_jog) + 0.165}] 0.33
        set x $x_jog
    }
    vwire m4 $x [expr {$y_track - 0.24}] [expr {$y + 0.165}] 0.33
    via3 $x $y_track
    lappend reach($track_net) $x
}

# Shifter row at the vdig edge: the down shifter, then the up shifters. Each output rises on
# metal2 to its track, and each input is a port at the bottom edge.
set row {
    xls_cmp hv_lsdn cmp_h cmp
    xls_ena hv_lsup ena_sel ena_sel_h
    xls_pair hv_lsup pair_sel pair_sel_h
    xls_fd hv_lsup fd_sel fd_sel_h
    xls_sign hv_lsup sign sign_h
    xls_mag4 hv_lsup mag4 mag4_h
    xls_mag3 hv_lsup mag3 mag3_h
    xls_mag2 hv_lsup mag2 mag2_h
    xls_mag1 hv_lsup mag1 mag1_h
    xls_mag0 hv_lsup mag0 mag0_h
    xls_half hv_lsup half half_h
    xls_connect hv_lsup connect connect_h
    xls_connect_fd hv_lsup connect_fd connect_fd_h
    xls_strobe hv_lsup strobe strobe_h
}
set x_row 3.0
set y_rail_top [lindex $size(hv_lsup) 3]

# Channel tracks, bottom up. The code lines toggle during every search, so they stay at the
# bottom, under vss, and the comparator's inputs and the outputs run above vdda, away from them.
set y_channel [expr {$y_rail_top + 3.0}]
set tracks {
    cmp_h 0.4 strobe_h 0.4 connect_fd_h 0.4 connect_h 0.4 half_h 0.4 mag0_h 0.4 mag1_h 0.4 mag2_h 0.4
    mag3_h 0.4 mag4_h 0.4 sign_h 0.4 fd_sel_h 0.4 pair_sel_h 0.4 ena_sel_h 0.4
    vss 2.0
    vbd 0.4 vbp 0.4 vbn 0.4
    vdda 2.0
    vmid 0.4 inn 0.4 von 0.4 vo 0.4 vout 0.4 voutn 0.4
}
set y $y_channel
set previous 0
foreach {net width} $tracks {
    set y [expr {$y + $previous / 2.0 + 0.6 + $width / 2.0}]
    set track($net) $y
    set width_of($net) $width
    set previous $width
}
set y_blocks [expr {$y + 6.0}]

# the row, cells abutted so that their rails and wells join
set x $x_row
foreach {instance leaf in out} $row {
    lassign [put $instance $leaf $x 0] x1 y1 x2 y2
    set x $x2
    if {$leaf eq "hv_lsdn"} {
        drop $instance in $in
        set port($out) [pin $instance out]
    } else {
        drop $instance out $out
        set port($in) [pin $instance in]
    }
}
set x_row_end $x

# The rails leave the row's left end on metal1 and rise on metal2 to the supply tracks.
foreach {net x_rise} {vss 1.0 vdda 2.0 vdig 0.5} {
    set y_rail [lindex [pin xls_ena $net] 1]
    hwire m1 $y_rail [expr {$x_rise - 0.3}] [expr {$x_row + 0.5}] 0.6
    if {$net ne "vdig"} {
        via1 $x_rise $y_rail
        vwire m2 $x_rise [expr {$y_rail - 0.2}] [expr {$track($net) + 0.2}] 0.3
        via2 $x_rise $track($net)
        lappend reach($net) $x_rise
    }
}

# blocks along the channel: the bias mirrored so that its trunks face the comparator and the core
set gap 8.0
lassign [put xbias hv_bias [lindex $size(hv_bias) 2] $y_blocks 1] bx1 by1 bx2 by2
lassign [put xcomp hv_comp [expr {$bx2 + $gap}] $y_blocks] cx1 cy1 cx2 cy2

# the reference mux and the two output switches in a row right of the comparator
set x [expr {$cx2 + 3.0}]
foreach {instance leaf} {xsel hv_cmpsel xosw hv_outsw xoswn hv_outsw} {
    lassign [put $instance $leaf $x $y_blocks] x1 y1 x2 y2
    set left($instance) $x1
    set x [expr {$x2 + 3.0}]
}
lassign [put xcore hv_core [expr {$x + $gap}] $y_blocks] kx1 ky1 kx2 ky2

foreach {net track_net} {vdda vdda vss vss vbp vbp vbn vbn vbd vbd ena_sel ena_sel_h} {
    drop xbias $net $track_net
}
foreach {net track_net} {vdda vdda vss vss vbp vbp vbd vbd sign sign_h mag4 mag4_h mag3 mag3_h mag2 mag2_h
        mag1 mag1_h mag0 mag0_h half half_h vout vo fd_sel fd_sel_h von von pair_sel pair_sel_h ena_sel ena_sel_h} {
    drop xcore $net $track_net
}
foreach {net track_net} {vdda vdda vss vss strobe strobe_h inp vo inn inn out cmp_h} {
    drop xcomp $net $track_net
}

# vdda sits straight above vss in the small cells, so it turns left into the gap first
foreach {instance wiring} {
    xsel {vss vss fd_sel fd_sel_h vmid vmid von von inn inn}
    xosw {vss vss en connect_h in vo out vout}
    xoswn {vss vss en connect_fd_h in von out voutn}
} {
    foreach {net track_net} $wiring {
        drop4 $instance $net $track_net
    }
    drop4 $instance vdda vdda [expr {$left($instance) - 1.5}]
}

# The comparator's inputs are stubbed on metal2 right under its vbn bus, so vbn leaves on
# metal4 at the comparator's axis, where the block has no metal4 below its top plates.
lassign [pin xcomp vbn] x_bus y_bus
set x_axis [expr {[lindex [pin xcomp inp] 0] + 6.12}]
rect m3 [expr {$x_axis - 0.4}] [expr {$y_bus - 0.16}] [expr {$x_axis + 0.4}] [expr {$y_bus + 0.16}]
pad via3 $x_axis $y_bus 0.16
pad m4 $x_axis $y_bus 0.165
vwire m4 $x_axis [expr {$track(vbn) - 0.3}] [expr {$y_bus + 0.165}] 0.33
via3 $x_axis $track(vbn)
lappend reach(vbn) $x_axis

# the supplies, vmid and the outputs run on to hv_afe's left edge
foreach net {vss vdda vmid vout voutn} {
    lappend reach($net) 0.3
}
close_tracks

# every track named at its left end, and the ports of hv_afe in their schematic order, the
# logic ones on the shifters' pins at the bottom edge
set ports {vdda vdig vss vmid strobe sign mag4 mag3 mag2 mag1 mag0 half connect cmp vout
    fd_sel connect_fd voutn pair_sel ena_sel}
proc name {net x1 y1 x2 y2 layer} {
    global ports
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {port make [expr {$index + 1}]}
}
foreach net [array names reach] {
    set x [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.1}]
    name $net $x $track($net) $x $track($net) m3
}
foreach net [array names port] {
    lassign $port($net) x y
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    name $net [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3 m2
}
set y_vdig [lindex [pin xls_ena vdig] 1]
name vdig 0.2 [expr {$y_vdig - 0.3}] 0.8 [expr {$y_vdig + 0.3}] m1

select top cell
puts "hv_afe size: [box size]"

gds write build/layout/hv_afe.gds
quit -noprompt
