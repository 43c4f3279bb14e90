# hv_cmpsel layout from the kit's Magic device generators, written to build/layout/hv_cmpsel.gds

units microns
snap internal
drc off
source [file join [file dirname [info script]] primitives.tcl]
cellname create hv_cmpsel
load hv_cmpsel

# devices; gate contacts lie 0.275 um (NMOS) or 0.32 um (PMOS) beyond the channel
device tn sky130_fd_pr__nfet_g5v0d10v5 w 4 l 0.5 nf 1 guard 0
device tp sky130_fd_pr__pfet_g5v0d10v5 w 8 l 0.5 nf 1 guard 0
device in sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 0
device ip sky130_fd_pr__pfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 0

# The two transmission gates mirror each other about the axis, and inn runs on the axis
# between them, so inn carries the same wiring and overlap whichever gate is closed. The
# inverter sits on the axis below and above the gates, and each select net keeps to its own
# side outside the rings.
set x_axis 8.0
set column 2.0
set x_ring [expr {$x_axis - $column - 3.54}]
set x_right [expr {2 * $x_axis - $x_ring}]
set x_trunk [expr {$x_ring - 2.0}]
set trunk(fd_sel) $x_trunk
set trunk(fd_sel_b) [expr {2 * $x_axis - $x_trunk}]

# rows and channels, bottom up: NMOS ring, inverter, channel a, gates; PMOS ring, gates,
# channel b, inverter. fd_sel_b runs nearer the gates in channel a and fd_sel in channel b,
# so that inn couples to both selects alike (0.500 and 0.501 fF extracted).
set y_nring 0.0
set y_inv_n 3.0
set bus(a,fd_sel) 5.5
set bus(a,fd_sel_b) 6.2
set y_gate_n 10.0
set y_nring_top [expr {$y_gate_n + 4.0}]
set y_pring [expr {$y_nring_top + 3.0}]
set y_gate_p [expr {$y_pring + 6.0}]
set bus(b,fd_sel) [expr {$y_gate_p + 5.8}]
set bus(b,fd_sel_b) [expr {$bus(b,fd_sel) + 0.7}]
set y_inv_p [expr {$bus(b,fd_sel_b) + 2.6}]
set y_pring_top [expr {$y_inv_p + 3.0}]

# a gate or drain brought onto its bus, the stub running across the whole channel
proc stub {channel net x y} {
    global bus
    set edges [list $bus($channel,fd_sel) $bus($channel,fd_sel_b)]
    set y_low [expr {[tcl::mathfunc::min {*}$edges] - 0.35}]
    set y_high [expr {[tcl::mathfunc::max {*}$edges] + 0.35}]
    set y_far [expr {$y > ($y_low + $y_high) / 2.0 ? $y_low : $y_high}]
    vwire m2 $x $y $y_far
    via2 $x $bus($channel,$net)
}

# one transmission gate; side -1 is the vmid path, +1 its mirror image on the von path
proc gate_pair {side gate_n gate_p} {
    global x_axis column y_gate_n y_gate_p
    set x [expr {$x_axis + $side * $column}]
    set orient [expr {$side > 0 ? "h" : 0}]
    place tn $x $y_gate_n $orient
    place tp $x $y_gate_p $orient
    set x_inner [expr {$x - $side * 0.395}]
    set x_outer [expr {$x + $side * 0.395}]
    foreach y [list $y_gate_n $y_gate_p] {
        via1 $x_inner $y
        hwire m2 $y $x_inner $x_axis
        via1 $x_outer $y
    }
    vwire m2 $x_outer $y_gate_n $y_gate_p
    set y_via [expr {$y_gate_n - 3.0}]
    vwire m1 $x [expr {$y_gate_n - 2.275}] $y_via 0.23
    via1 $x $y_via
    stub a $gate_n $x $y_via
    set y_via [expr {$y_gate_p + 5.2}]
    vwire m1 $x [expr {$y_gate_p + 4.32}] $y_via 0.23
    via1 $x $y_via
    stub b $gate_p $x $y_via
    return $x_outer
}

set x_vmid [gate_pair -1 fd_sel_b fd_sel]
set x_von [gate_pair 1 fd_sel fd_sel_b]
vwire m2 $x_axis $y_gate_n $y_gate_p 0.4

# inverter: gate on fd_sel, drain jogged right onto fd_sel_b, source over the gate
# contact on metal2 to its ring
foreach {key y_device y_ring toward} [list in $y_inv_n $y_nring 1 ip $y_inv_p $y_pring_top -1] {
    place $key $x_axis $y_device
    set channel [expr {$key eq "in" ? "a" : "b"}]
    set contact [expr {$key eq "in" ? 0.775 : 1.32}]
    set y_via [expr {$y_device + $toward * ($contact + 1.0)}]
    vwire m1 $x_axis [expr {$y_device + $toward * $contact}] $y_via 0.23
    via1 $x_axis $y_via
    stub $channel fd_sel $x_axis $y_via
    set x_jog [expr {$x_axis + 1.3}]
    hwire m1 $y_device [expr {$x_axis + 0.3}] $x_jog
    via1 $x_jog $y_device
    stub $channel fd_sel_b $x_jog $y_device
    set x_source [expr {$x_axis - 0.395}]
    via1 $x_source $y_device
    vwire m2 $x_source $y_device $y_ring
    via1 $x_source $y_ring
    mcon $x_source $y_ring
}

# buses, and the two select trunks outside the rings
foreach channel {a b} {
    foreach net {fd_sel fd_sel_b} {
        hwire m3 $bus($channel,$net) [expr {$trunk(fd_sel) - 0.2}] [expr {$trunk(fd_sel_b) + 0.2}]
        via2 $trunk($net) $bus($channel,$net)
    }
}
set y_low [expr {min($bus(a,fd_sel), $bus(a,fd_sel_b)) - 0.22}]
set y_high [expr {max($bus(b,fd_sel), $bus(b,fd_sel_b)) + 0.22}]
foreach net {fd_sel fd_sel_b} {
    vwire m2 $trunk($net) $y_low $y_high 0.4
}

# rings, the NMOS one on vss, the PMOS one in its nwell on vdda
ring $x_ring $y_nring $x_right $y_nring_top mvpsd mvpsc
rect nwell [expr {$x_ring - 1.0}] [expr {$y_pring - 1.0}] [expr {$x_right + 1.0}] [expr {$y_pring_top + 1.0}]
ring $x_ring $y_pring $x_right $y_pring_top mvnsd mvnsc

# supply ties on the left side of each ring, at the height of the gates
foreach {net y} [list vss $y_gate_n vdda $y_gate_p] {
    mcon $x_ring $y
    via1 $x_ring $y
    set supply($net) $y
}

# port labels on metal2
set index 1
foreach {net x y} [list vdda $x_ring $supply(vdda) vss $x_ring $supply(vss) \
        fd_sel $trunk(fd_sel) $bus(a,fd_sel) vmid $x_vmid $y_gate_n von $x_von $y_gate_n \
        inn $x_axis [expr {($y_gate_n + $y_gate_p) / 2.0}]] {
    box values $x $y $x $y
    label $net c m2
    port make $index
    incr index
}

select top cell
lassign [box size] width height
puts "hv_cmpsel size: $width x $height"

gds write build/layout/hv_cmpsel.gds
quit -noprompt
