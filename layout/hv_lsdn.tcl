# hv_lsdn layout from the kit's Magic device generators, written to build/layout/hv_lsdn.gds

units microns
snap internal
drc off
source [file join [file dirname [info script]] primitives.tcl]
cellname create hv_lsdn
load hv_lsdn

# devices
device n1 sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 0
device p2 sky130_fd_pr__pfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 0
device nlow sky130_fd_pr__nfet_01v8 w 0.65 l 0.5 nf 1 guard 0
device plow sky130_fd_pr__pfet_01v8 w 1.3 l 0.5 nf 1 guard 0

# The input comes down from hv_comp and the output goes on down to the SAR, so this cell
# takes in at its top edge and gives out at its bottom edge, the other way round from hv_lsup.
# The thick-oxide inverter sits in the left column, xan over vss and xap in its own well
# island on vdig, and the core inverter in the right column. Both sides keep a piece of the
# thin-oxide vdig band, so that the band joins whatever cell abuts.

# A generated PMOS brings its own nwell, w/2 + 0.5 to either side of its centre.
set island_left 3.5
set x_thick [expr {$island_left + $dev(p2,w) / 2.0 + 0.5}]
set island_right [expr {2 * $x_thick - $island_left}]
set x_in [expr {$x_thick - [gate_end p2] - 0.6}]
set x_core [expr {$island_right + 2.0 + $dev(plow,w) / 2.0 + 0.5}]
set width [expr {$x_core + [gate_end plow] + 0.6}]
set y_p $shifter(low_p)
set y_n $shifter(low_n)
set y_high $shifter(high_n)

shifter_frame $width [list $island_left $island_right]

# thick-oxide inverter: in to a, gates from the input trunk on the left
place n1 $x_thick $y_high 90
place p2 $x_thick $y_p 90
to_rail n1 $x_thick $y_high -1 $shifter(vss)
to_rail p2 $x_thick $y_p -1 $shifter(vdig)
gate_via n1 $x_thick $y_high -1 $x_in
gate_via p2 $x_thick $y_p -1 $x_in
vwire m2 $x_in $y_p $shifter(height)
set y_a_high [expr {$y_high + [strip n1]}]
set y_a_low [expr {$y_p + [strip p2]}]
via1 $x_thick $y_a_high
via1 $x_thick $y_a_low
vwire m2 $x_thick $y_a_low $y_a_high

# core inverter: a to out, its gates joined on the left as in hv_lsup's vdig inverter
place plow $x_core $y_p 90
place nlow $x_core $y_n 90
to_rail plow $x_core $y_p -1 $shifter(vdig)
to_rail nlow $x_core $y_n 1 $shifter(vss)
set y_mid [expr {($y_p + $y_n) / 2.0}]
vwire m1 $x_core [expr {$y_p + [strip plow]}] [expr {$y_n - [strip nlow]}]
set x_gate [expr {$x_core - [gate_end plow]}]
vwire m1 $x_gate $y_p $y_n 0.23
hwire m1 $y_n $x_gate [expr {$x_core - [gate_end nlow]}] 0.23
via1 $x_gate $y_mid
hwire m2 $y_mid $x_thick $x_gate
via1 $x_core $y_mid
vwire m2 $x_core 0 $y_mid

# ports in the schematic's order
set index 1
foreach net {vdda vdig vss} {
    shifter_port $net $index 0 [expr {$shifter($net) - 0.3}] $width [expr {$shifter($net) + 0.3}] m1
    incr index
}
shifter_port in 4 [expr {$x_in - 0.15}] [expr {$shifter(height) - 0.3}] [expr {$x_in + 0.15}] $shifter(height) m2
shifter_port out 5 [expr {$x_core - 0.15}] 0 [expr {$x_core + 0.15}] 0.3 m2

select top cell
puts "hv_lsdn size: [box size]"

gds write build/layout/hv_lsdn.gds
quit -noprompt
