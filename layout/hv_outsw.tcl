# hv_outsw layout from the kit's Magic device generators, written to build/layout/hv_outsw.gds

units microns
snap internal
drc off
source [file join [file dirname [info script]] primitives.tcl]
cellname create hv_outsw
load hv_outsw

# devices; gate contacts lie 0.275 um (NMOS) or 0.32 um (PMOS) beyond the channel
device tn sky130_fd_pr__nfet_g5v0d10v5 w 4 l 0.5 nf 1 guard 0
device tp sky130_fd_pr__pfet_g5v0d10v5 w 8 l 0.5 nf 1 guard 0
device in sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 0
device ip sky130_fd_pr__pfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 0

# one column: the inverter below and above the transmission gate, in on the left strips
# and out on the right ones, en and en_b trunks outside the rings
set x_axis 6.0
set x_ring [expr {$x_axis - 3.54}]
set x_right [expr {2 * $x_axis - $x_ring}]
set trunk(en) [expr {$x_ring - 2.0}]
set trunk(en_b) [expr {2 * $x_axis - $trunk(en)}]

# rows and channels, bottom up: NMOS ring, inverter, channel a, gate; PMOS ring, gate,
# channel b, inverter
set y_nring 0.0
set y_inv_n 3.0
set bus(a,en_b) 5.5
set bus(a,en) 6.2
set y_gate_n 10.0
set y_nring_top [expr {$y_gate_n + 4.0}]
set y_pring [expr {$y_nring_top + 3.0}]
set y_gate_p [expr {$y_pring + 6.0}]
set bus(b,en_b) [expr {$y_gate_p + 5.8}]
set bus(b,en) [expr {$bus(b,en_b) + 0.7}]
set y_inv_p [expr {$bus(b,en) + 2.6}]
set y_pring_top [expr {$y_inv_p + 3.0}]

proc stub {channel net x y} {
    global bus
    vwire m2 $x $y $bus($channel,$net)
    via2 $x $bus($channel,$net)
}

# transmission gate
place tn $x_axis $y_gate_n
place tp $x_axis $y_gate_p
foreach net {in out} side {-1 1} {
    set x [expr {$x_axis + $side * 0.395}]
    via1 $x $y_gate_n
    via1 $x $y_gate_p
    vwire m2 $x $y_gate_n $y_gate_p
    set x_port($net) $x
}
set y_via [expr {$y_gate_n - 3.0}]
vwire m1 $x_axis [expr {$y_gate_n - 2.275}] $y_via 0.23
via1 $x_axis $y_via
stub a en $x_axis $y_via
set y_via [expr {$y_gate_p + 5.2}]
vwire m1 $x_axis [expr {$y_gate_p + 4.32}] $y_via 0.23
via1 $x_axis $y_via
stub b en_b $x_axis $y_via

# inverter: gate on en, drain jogged right onto en_b, source over the gate contact on
# metal2 to its ring
foreach {key y_device y_ring toward} [list in $y_inv_n $y_nring 1 ip $y_inv_p $y_pring_top -1] {
    place $key $x_axis $y_device
    set channel [expr {$key eq "in" ? "a" : "b"}]
    set contact [expr {$key eq "in" ? 0.775 : 1.32}]
    set y_via [expr {$y_device + $toward * ($contact + 1.0)}]
    vwire m1 $x_axis [expr {$y_device + $toward * $contact}] $y_via 0.23
    via1 $x_axis $y_via
    stub $channel en $x_axis $y_via
    set x_jog [expr {$x_axis + 1.3}]
    hwire m1 $y_device [expr {$x_axis + 0.3}] $x_jog
    via1 $x_jog $y_device
    stub $channel en_b $x_jog $y_device
    set x_source [expr {$x_axis - 0.395}]
    via1 $x_source $y_device
    vwire m2 $x_source $y_device $y_ring
    via1 $x_source $y_ring
    mcon $x_source $y_ring
}

# buses and trunks
foreach channel {a b} {
    foreach net {en en_b} {
        hwire m3 $bus($channel,$net) [expr {$trunk(en) - 0.2}] [expr {$trunk(en_b) + 0.2}]
        via2 $trunk($net) $bus($channel,$net)
    }
}
foreach net {en en_b} {
    vwire m2 $trunk($net) [expr {$bus(a,en_b) - 0.22}] [expr {$bus(b,en) + 0.22}] 0.4
}

# rings, the NMOS one on vss, the PMOS one in its nwell on vdda
ring $x_ring $y_nring $x_right $y_nring_top mvpsd mvpsc
rect nwell [expr {$x_ring - 1.0}] [expr {$y_pring - 1.0}] [expr {$x_right + 1.0}] [expr {$y_pring_top + 1.0}]
ring $x_ring $y_pring $x_right $y_pring_top mvnsd mvnsc

# supply ties on the left side of each ring
foreach {net y} [list vss $y_gate_n vdda $y_gate_p] {
    mcon $x_ring $y
    via1 $x_ring $y
    set supply($net) $y
}

# port labels on metal2
set y_middle [expr {($y_gate_n + $y_gate_p) / 2.0}]
set index 1
foreach {net x y} [list vdda $x_ring $supply(vdda) vss $x_ring $supply(vss) en $trunk(en) $bus(a,en) \
        in $x_port(in) $y_middle out $x_port(out) $y_middle] {
    box values $x $y $x $y
    label $net c m2
    port make $index
    incr index
}

select top cell
lassign [box size] width height
puts "hv_outsw size: $width x $height"

gds write build/layout/hv_outsw.gds
quit -noprompt
