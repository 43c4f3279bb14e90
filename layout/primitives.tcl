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
