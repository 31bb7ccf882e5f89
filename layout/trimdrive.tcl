# Coordinates sit on the 5 nm grid, finer than a lambda.
snap internal

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc hline {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Ports are numbered in the order of the schematic's subcircuit line.
set port_order {VDD VSS}
foreach prefix {TRIM GA GB} {
    for {set bit 0} {$bit < 12} {incr bit} {
        lappend port_order $prefix$bit
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $::port_order $name] + 1}]
}

# ROW GEOMETRY
# Bits run from 11 on the left to 0 on the right at the ladder's column pitch,
# so that GA and GB leave the top edge 0.5 um either side of each column centre
# as the ladder's steering gate pins do.
set pitch 3.62
set bit_a -0.72                          ;# GA driver from the column centre
set bit_b 1.09                           ;# GB driver
set left 0
set right [expr {12 * $pitch}]
set bottom 0
set top 5.65
set rail(VSS) 0.25
set rail(VDD) 5.15
set row_y 1.6                            ;# NMOS centre line

# Inverter terminals from the NMOS centre
set pmos_y 1.76
set gate_y 0.62                          ;# shared poly contact of both devices
set well_bottom 0.72
set strip_x 0.22                         ;# diffusion strips at -/+
set drain_n -0.155
set drain_p [expr {$pmos_y + 0.18}]
set input_x -0.7                         ;# input via, left of the gate
set jog_y 2.6                            ;# GB jog over the PMOS

# Output labels along the row, left to right, two for each bit
set outputs {
    GA11 GB11 GA10 GB10 GA9 GB9 GA8 GB8 GA7 GB7 GA6 GB6
    GA5 GB5 GA4 GB4 GA3 GB3 GA2 GB2 GA1 GB1 GA0 GB0
}

# INVERTER
# The kit draws every device at the origin, so the PMOS is drawn first and
# moved up. At 1.76 um over the NMOS both poly contacts land on the same spot,
# which joins the gates. The kit's n-well then reaches within 0.1 um of the
# NMOS diffusion, so it is cut back to the row's own well edge.
load trimdrive_inverter -silent
set params [dict replace [sky130::sky130_fd_pr__pfet_01v8_defaults] \
    w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
sky130::sky130_fd_pr__pfet_01v8_draw $params
box values -1um -2um 1um 2um
select area
move n [format %.3fum $pmos_y]
select clear
set params [dict replace [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
sky130::sky130_fd_pr__nfet_01v8_draw $params
box values -1um -1um 1um [format %.3fum $well_bottom]
erase nwell

# drains joined on metal2, sources out to the rails
via1 $strip_x $drain_n
via1 $strip_x $drain_p
vline metal2 $strip_x $drain_n $drain_p
rect metal1 -0.335 [expr {$rail(VSS) - $row_y}] -0.105 -0.6
rect metal1 -0.335 [expr {$pmos_y + 1.1}] -0.105 [expr {$rail(VDD) - $row_y}]

# input from the left on metal1 at the gate contact
rect metal1 $input_x [expr {$gate_y - 0.115}] 0 [expr {$gate_y + 0.115}]
via1 $input_x $gate_y
save trimdrive_inverter

# ROW
load trimdrive
for {set column 0} {$column < 12} {incr column} {
    set centre [expr {($column + 0.5) * $pitch}]
    set xa [expr {$centre + $bit_a}]
    set xb [expr {$centre + $bit_b}]
    foreach x [list $xa $xb] {
        box values [format %.3fum $x] [format %.3fum $row_y] [format %.3fum $x] [format %.3fum $row_y]
        getcell trimdrive_inverter child 0 0
    }
    set gate [expr {$row_y + $gate_y}]
    set drain [expr {$row_y + $drain_p}]
    set jog [expr {$row_y + $jog_y}]

    # TRIM in from the bottom edge
    vline metal2 [expr {$xa + $input_x}] $bottom $gate

    # GA up to the top edge and across to the GB driver's input
    vline metal2 [expr {$xa + $strip_x}] $drain $top
    hline metal2 $gate [expr {$xa + $strip_x}] [expr {$xb + $input_x}]

    # GB up over the PMOS, then across to its pin column
    vline metal2 [expr {$xb + $strip_x}] $drain $jog
    hline metal2 $jog [expr {$centre + 0.37}] [expr {$xb + $strip_x + 0.13}]
    vline metal2 [expr {$centre + 0.5}] $jog $top
}

# RAILS
# VSS is a p-tap strip under the NMOS, VDD an n-tap strip over the PMOS.
source [file join [file dirname [info script]] tap_rail.tcl]
tap_rail $rail(VSS) psubdiff psubdiffcont
tap_rail $rail(VDD) nsubdiff nsubdiffcont
rect nwell $left [expr {$row_y + $well_bottom}] $right $top

# PORTS
# TRIM pins along the bottom edge, GA and GB along the top
pin VDD metal1 $left [expr {$rail(VDD) - 0.25}] [expr {$left + 0.5}] [expr {$rail(VDD) + 0.25}]
pin VSS metal1 $left [expr {$rail(VSS) - 0.25}] [expr {$left + 0.5}] [expr {$rail(VSS) + 0.25}]
for {set column 0} {$column < 12} {incr column} {
    set x [expr {($column + 0.5) * $pitch + $bit_a + $input_x}]
    pin TRIM[expr {11 - $column}] metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.5}]
}
set index 0
foreach name $outputs {
    set x [expr {($index / 2 + 0.5) * $pitch + $index % 2 - 0.5}]
    pin $name metal2 [expr {$x - 0.13}] [expr {$top - 0.5}] [expr {$x + 0.13}] $top
    incr index
}

save trimdrive
gds write trimdrive
quit -noprompt
