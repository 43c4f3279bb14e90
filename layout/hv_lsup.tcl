# hv_lsup layout from the kit's Magic device generators, written to build/layout/hv_lsup.gds

units microns
snap internal
drc off
source [file join [file dirname [info script]] primitives.tcl]
cellname create hv_lsup
load hv_lsup

# devices
device nlow sky130_fd_pr__nfet_01v8 w 0.65 l 0.5 nf 1 guard 0
device plow sky130_fd_pr__pfet_01v8 w 1.3 l 0.5 nf 1 guard 0
device n4 sky130_fd_pr__nfet_g5v0d10v5 w 4 l 0.5 nf 1 guard 0
device n2 sky130_fd_pr__nfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 0
device p1 sky130_fd_pr__pfet_g5v0d10v5 w 1 l 1 nf 1 guard 0
device p4 sky130_fd_pr__pfet_g5v0d10v5 w 4 l 0.5 nf 1 guard 0

# rows: the vdig inverter below vss, the pull-downs and the output NMOS above it, and the
# loads with the output PMOS under vdda
set y_inv_p $shifter(low_p)
set y_inv_n $shifter(low_n)
set y_n $shifter(high_n)
set y_p $shifter(high_p)
set y_pout [expr {$y_p - 0.25}]
set y_cross [expr {$y_n + 0.85}]

# columns from the left: the output stage, its PMOS's gate 0.15 um in from the cell's side
# so that two cells can abut mirrored, and its gates on one vertical, the input trunk, then xda
# and xua left of the pair's axis with xdb and xub mirrored right of it, and the inverter's
# output trunk
set x_op [expr {[gate_end p4] + 0.315}]
set x_gate_pad [expr {$x_op + [gate_end p4]}]
set x_on [expr {$x_gate_pad - [gate_end n2]}]
set x_gate [expr {$x_gate_pad + 0.3}]
set x_in [expr {$x_gate + 1.0}]
set x_left [expr {$x_in + [gate_end n4] + 0.6}]
set half_pair 2.7
set x_axis [expr {$x_left + $half_pair}]
set x_right [expr {$x_axis + $half_pair}]
set x_inb [expr {2 * $x_axis - $x_in}]
set x_inv $x_axis
set width [expr {$x_inb + 1.0}]

shifter_frame $width

# vdig inverter: in to inb
place plow $x_inv $y_inv_p 90
place nlow $x_inv $y_inv_n 90
to_rail plow $x_inv $y_inv_p -1 $shifter(vdig)
to_rail nlow $x_inv $y_inv_n 1 $shifter(vss)
set y_inb [expr {($y_inv_p + $y_inv_n) / 2.0}]
vwire m1 $x_inv [expr {$y_inv_p + [strip plow]}] [expr {$y_inv_n - [strip nlow]}]
via1 $x_inv $y_inb
hwire m2 $y_inb $x_inv $x_inb
set x_gate_inv [expr {$x_inv - [gate_end plow]}]
vwire m1 $x_gate_inv $y_inv_p $y_inv_n 0.23
hwire m1 $y_inv_n $x_gate_inv [expr {$x_inv - [gate_end nlow]}] 0.23
hwire m1 $y_inv_p $x_in $x_gate_inv 0.23
via1 $x_in $y_inv_p

# pull-downs, a mirrored pair, each gate from its trunk at the outer end
place n4 $x_left $y_n 90
place n4 $x_right $y_n 90
foreach x [list $x_left $x_right] {to_rail n4 $x $y_n -1 $shifter(vss)}
gate_via n4 $x_left $y_n -1 $x_in
gate_via n4 $x_right $y_n 1 $x_inb
vwire m2 $x_in 0 $y_n
vwire m2 $x_inb $y_inb $y_n

# cross-coupled loads over the pull-downs, each drain joined to its pull-down's on metal1
place p1 $x_left $y_p 90
place p1 $x_right $y_p 90
foreach x [list $x_left $x_right] {
    to_rail p1 $x $y_p 1 $shifter(vdda)
    vwire m1 $x [expr {$y_n + [strip n4]}] [expr {$y_p - [strip p1]}]
}

# Each load's inner gate is reached from the other side along the same path mirrored: out
# along the bottom track, up, across the axis, up again and along the top track. The two
# paths must cross on the axis, so a crosses on metal1 and b on metal3, over 1.4 um each.
set near 0.35
set far 1.05
set y_track(0) $y_cross
set y_track(1) [expr {$y_cross + 0.7}]
set y_track(2) [expr {$y_cross + 1.4}]
foreach x_from [list $x_left $x_right] side {1 -1} net {a b} {
    set x_near [expr {$x_axis - $side * $near}]
    set x_far [expr {$x_axis + $side * $far}]
    set x_pad [expr {2 * $x_axis - $x_from - $side * [gate_end p1]}]
    via1 $x_from $y_track(0)
    hwire m2 $y_track(0) $x_from $x_near
    vwire m2 $x_near $y_track(0) $y_track(1)
    if {$net eq "a"} {
        via1 $x_near $y_track(1)
        hwire m1 $y_track(1) $x_near $x_far
        via1 $x_far $y_track(1)
    } else {
        via2 $x_near $y_track(1)
        hwire m3 $y_track(1) $x_near $x_far
        via2 $x_far $y_track(1)
    }
    vwire m2 $x_far $y_track(1) $y_track(2)
    hwire m2 $y_track(2) $x_far $x_pad
    vwire m2 $x_pad $y_track(2) $y_p
    via1 $x_pad $y_p
}

# Output stage, gates on a through the bottom track. That branch is the only wiring of a
# that b lacks.
place n2 $x_on $y_n 90
place p4 $x_op $y_pout 90
to_rail n2 $x_on $y_n -1 $shifter(vss)
to_rail p4 $x_op $y_pout 1 $shifter(vdda)
gate_via n2 $x_on $y_n 1 $x_gate
gate_via p4 $x_op $y_pout 1 $x_gate
vwire m2 $x_gate $y_n $y_pout
hwire m2 $y_track(0) $x_gate $x_left
via1 $x_on [expr {$y_n + [strip n2]}]
via1 $x_on [expr {$y_pout - [strip p4]}]
vwire m2 $x_on [expr {$y_n + [strip n2]}] $shifter(height)

# ports in the schematic's order
set index 1
foreach net {vdig vdda vss} {
    shifter_port $net $index 0 [expr {$shifter($net) - 0.3}] $width [expr {$shifter($net) + 0.3}] m1
    incr index
}
shifter_port in 4 [expr {$x_in - 0.15}] 0 [expr {$x_in + 0.15}] 0.3 m2
shifter_port out 5 [expr {$x_on - 0.15}] [expr {$shifter(height) - 0.3}] [expr {$x_on + 0.15}] $shifter(height) m2

select top cell
puts "hv_lsup size: [box size]"

gds write build/layout/hv_lsup.gds
quit -noprompt
