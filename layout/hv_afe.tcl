# hv_afe layout: the drawn analog blocks placed and wired by hand, written to build/layout/hv_afe.gds

units microns
snap internal
drc off
source [file join [file dirname [info script]] primitives.tcl]

# leaves as drawn, kept exactly as their own scripts wrote them
gds readonly true
set leaves {hv_bias hv_core hv_comp}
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
        if {![info exists pins($leaf,$name)]} {set pins($leaf,$name) [lrange $spot 0 1]}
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

# Channel tracks, bottom up. The code lines toggle during every search, so they stay at the
# bottom, under vss, and the comparator's inputs and the outputs run above vdda, away from them.
set y_channel 20.0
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

# blocks along the channel: the bias mirrored so that its trunks face the comparator and the core
set gap 8.0
lassign [put xbias hv_bias [lindex $size(hv_bias) 2] $y_blocks 1] bx1 by1 bx2 by2
lassign [put xcomp hv_comp [expr {$bx2 + $gap}] $y_blocks] cx1 cy1 cx2 cy2
lassign [put xcore hv_core [expr {$cx2 + $gap}] $y_blocks] kx1 ky1 kx2 ky2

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

# The comparator's inputs are stubbed on metal2 right under its vbn bus, so vbn leaves on
# metal4 at the comparator's axis, where the block has no metal4 below its top plates.
lassign [pin xcomp vbn] x_bus y_bus
set x_axis [expr {[lindex [pin xcomp inp] 0] + 6.12}]
pad m3 $x_axis $y_bus 0.16
pad via3 $x_axis $y_bus 0.1
pad m4 $x_axis $y_bus 0.165
vwire m4 $x_axis [expr {$track(vbn) - 0.3}] [expr {$y_bus + 0.165}] 0.33
via3 $x_axis $track(vbn)
lappend reach(vbn) $x_axis

close_tracks

# every track named at its left end, the ports of hv_afe in their schematic order
set ports {vdda vdig vss vmid strobe sign mag4 mag3 mag2 mag1 mag0 half connect cmp vout
    fd_sel connect_fd voutn pair_sel ena_sel}
foreach net [array names reach] {
    box values [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.1}] $track($net) \
        [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.1}] $track($net)
    label $net c m3
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

select top cell
puts "hv_afe size: [box size]"

gds write build/layout/hv_afe.gds
quit -noprompt
