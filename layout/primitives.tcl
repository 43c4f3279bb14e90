# drawing primitives shared by the layout scripts: shapes, vias, wires, generator cells, rings

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad m1 $x $y 0.2
    pad m2 $x $y 0.2
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.22
    pad m3 $x $y 0.2
    pad via2 $x $y 0.14
}

# the metal3 pad is large enough on its own for the minimum area
proc via3 {x y} {
    pad m3 $x $y 0.25
    pad m4 $x $y 0.24
    pad via3 $x $y 0.16
}

proc mcon {x y} {
    pad li $x $y 0.2
    pad m1 $x $y 0.2
    pad mcon $x $y 0.085
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# device cells, each made once by its generator and then placed by getcell
proc device {key gen args} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::$gen ${key}_proto {*}$args
    set dev($key,def) [instance list celldef ${key}_proto]
    select cell ${key}_proto
    lassign [box values] x1 y1 x2 y2
    set dev($key,bw) [expr {$x2 - $x1}]
    set dev($key,bh) [expr {$y2 - $y1}]
    delete
    set params [dict create {*}$args]
    foreach p {w l} {
        if {[dict exists $params $p]} {set dev($key,$p) [expr {double([dict get $params $p])}]}
    }
}

# generator cells are drawn about their own origin
proc place {key cx cy {orient 0}} {
    global dev
    getcell $dev($key,def) $orient child 0 0 parent $cx $cy
}

# PNP transducer cell at x0 y_cell, its emitter and its base (at vss) brought up by the
# calling script's stub onto the buses of channel name
proc pnp_cell {name cell emitter x0 y_cell} {
    box values $x0 $y_cell $x0 $y_cell
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $cell
    rect li [expr {$x0 + 5.5}] [expr {$y_cell + 3.0}] [expr {$x0 + 6.5}] [expr {$y_cell + 3.7}]
    via1 [expr {$x0 + 3.35}] [expr {$y_cell + 3.35}]
    stub $name $emitter [expr {$x0 + 3.35}] [expr {$y_cell + 3.35}]
    mcon [expr {$x0 + 6.38}] [expr {$y_cell + 3.35}]
    via1 [expr {$x0 + 6.38}] [expr {$y_cell + 3.35}]
    stub $name vss [expr {$x0 + 6.38}] [expr {$y_cell + 3.35}]
}

# guard ring on the centre line x1 y1 x2 y2, tied to its supply bus on the left side
proc ring {x1 y1 x2 y2 diff contact} {
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        rect $contact [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect li [expr {$a - 0.1}] [expr {$b - 0.1}] [expr {$c + 0.1}] [expr {$d + 0.1}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $diff [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        rect $contact [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.1}] [expr {$b - 0.1}] [expr {$c + 0.1}] [expr {$d + 0.1}]
    }
}

# helpers of the array scripts, which keep their buses in bus(CHANNEL,NET), their taps
# in busx(CHANNEL,NET) and their device cells in dev()

# a via2 from a stub onto its bus, remembered so that the bus spans it
proc tap {name net x} {
    global bus busx
    via2 $x $bus($name,$net)
    lappend busx($name,$net) $x
    return $bus($name,$net)
}

# width of a row of device cells with this gap between them
proc row_width {row gap} {
    global dev
    set total 0.0
    foreach entry $row {set total [expr {$total + $dev([lindex $entry 0],bw) + $gap}]}
    return [expr {$total - $gap}]
}

# a tap ring's li strip tied up to the ring's bus in a channel
proc ring_tie {name net x} {
    global bus
    set y $bus($name,$net)
    mcon $x $y
    rect li [expr {$x - 0.2}] [expr {$y - 0.7}] [expr {$x + 0.2}] $y
    via1 $x $y
    tap $name $net $x
}

# level shifter frame, shared by hv_lsup and hv_lsdn so that a row of them joins its rails
# and wells: the vdig rail and its nwell band at the bottom, vss in the middle, and the vdda
# rail with its nwell band at the top; device rows by their centres between them
array set shifter {
    height 11.1
    vdig 0.6
    vdig_well 2.8
    vss 4.9
    vdda_well 7.93
    vdda 10.5
    low_p 1.84
    low_n 3.75
    high_n 6.1
    high_p 9.1
}

# The taps stop 0.4 um short of the cell's sides, so that the nwell encloses them in a cell
# alone as well as in a row.
proc shifter_rail {y width diff contact} {
    rect $diff 0.4 [expr {$y - 0.25}] [expr {$width - 0.4}] [expr {$y + 0.25}]
    rect $contact 0.6 [expr {$y - 0.085}] [expr {$width - 0.6}] [expr {$y + 0.085}]
    rect li 0.45 [expr {$y - 0.2}] [expr {$width - 0.45}] [expr {$y + 0.2}]
    rect mcon 0.6 [expr {$y - 0.085}] [expr {$width - 0.6}] [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.3}] $width [expr {$y + 0.3}]
}

# An nwell that holds a thick-oxide device may hold no thin diffusion and must keep 2 um from
# every thin-oxide nwell, so a thick-oxide PMOS on vdig gets an island of its own, from x1 to
# x2, cut out of the vdig band with its own thick-oxide tap.
proc shifter_frame {width {island {}}} {
    global shifter
    rect nwell 0 0 $width $shifter(vdig_well)
    rect nwell 0 $shifter(vdda_well) $width $shifter(height)
    shifter_rail $shifter(vdig) $width nsd nsc
    shifter_rail $shifter(vss) $width mvpsd mvpsc
    shifter_rail $shifter(vdda) $width mvnsd mvnsc
    if {$island eq ""} {return}

    lassign $island x1 x2
    set y $shifter(vdig)
    box values [expr {$x1 - 2.0}] 0 [expr {$x2 + 2.0}] $shifter(vdig_well)
    erase nwell
    box values [expr {$x1 - 2.4}] [expr {$y - 0.25}] [expr {$x2 + 2.4}] [expr {$y + 0.25}]
    erase nsd
    erase nsc
    rect nwell $x1 0 $x2 $shifter(vdig_well)
    rect mvnsd [expr {$x1 + 0.33}] [expr {$y - 0.25}] [expr {$x2 - 0.33}] [expr {$y + 0.25}]
    rect mvnsc [expr {$x1 + 0.53}] [expr {$y - 0.085}] [expr {$x2 - 0.53}] [expr {$y + 0.085}]
}

# a port label over a whole rail, or on a pin wire's end at the cell's edge
proc shifter_port {net index x1 y1 x2 y2 layer} {
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

# The shifters' devices are placed a quarter turn round, gate across the cell. A device's
# strips then lie l/2 + 0.145 above and below its centre, and its gate contacts w/2 + 0.275
# (NMOS) or w/2 + 0.32 (PMOS) to either side.
proc strip {key} {
    global dev
    return [expr {$dev($key,l) / 2.0 + 0.145}]
}

proc gate_end {key} {
    global dev
    return [expr {$dev($key,w) / 2.0 + ([string match *pfet* $dev($key,def)] ? 0.32 : 0.275)}]
}

# source strip joined to a rail by a block of metal1
proc to_rail {key cx cy side y_rail} {
    global dev
    set half [expr {$dev($key,w) / 2.0 - 0.2}]
    set y_strip [expr {$cy + $side * [strip $key]}]
    rect m1 [expr {$cx - $half}] $y_strip [expr {$cx + $half}] $y_rail
}

# gate contact carried sideways on metal1 to a via at x
proc gate_via {key cx cy side x} {
    hwire m1 $cy [expr {$cx + $side * [gate_end $key]}] $x 0.23
    via1 $x $cy
}
