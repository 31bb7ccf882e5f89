# Coordinates sit on the 5 nm grid, finer than a lambda.
snap internal

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set port_order {VDD VSS A Y}

proc pin {name x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    label $name c metal1
    port make [expr {[lsearch $::port_order $name] + 1}]
}

# DEVICES
# The kit draws every device at the origin, so each one gets a cell of its own.
# Its n-well is erased, because it reaches 0.5 um under the PMOS diffusion,
# and the row gets one well instead.
proc device {cell type w top bottom} {
    load $cell -silent
    set params [dict replace [sky130::sky130_fd_pr__${type}_defaults] \
        w $w l 0.15 nf 1 guard 0 topc $top botc $bottom]
    sky130::sky130_fd_pr__${type}_draw $params
    box values -2um -3um 2um 3um
    erase nwell
    save $cell
}
device digbuf_n1 nfet_01v8 0.5 1 0
device digbuf_p1 pfet_01v8 1 0 1
device digbuf_n2 nfet_01v8 1 1 0
device digbuf_p2 pfet_01v8 2 0 1

# ROW GEOMETRY
# The gate contacts of both stages sit on y = 0, where the NMOS contact over
# its device and the PMOS contact under its own land on the same spot. Every
# NMOS diffusion then ends 0.275 um under it and every PMOS diffusion starts
# 0.32 um over it, so one straight well edge serves both stages.
set pitch 1.4
set stages [list \
    [list 0 digbuf_n1 0.5 digbuf_p1 1] \
    [list $pitch digbuf_n2 1 digbuf_p2 2]]
set ndiff_top -0.275
set pdiff_bottom 0.32
set strip_x 0.22                         ;# diffusion strips at -/+, source left, drain right
set input_x -0.7                         ;# input via, left of the gate
set output_x 0.7                         ;# output via, right of the drain
set rail(VSS) -1.8
set rail(VDD) 2.85
set well_bottom 0.1
set well_top [expr {$rail(VDD) + 0.43}]
set left -0.6
set right 2.4

# The kit centres an NMOS diffusion 0.155 um under the device origin and a
# PMOS diffusion 0.18 um over it.
proc place {cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

load digbuf -silent

# STAGES
foreach stage $stages {
    lassign $stage x ncell nw pcell pw
    set ndiff_mid [expr {$ndiff_top - $nw / 2.0}]
    set pdiff_mid [expr {$pdiff_bottom + $pw / 2.0}]
    place $ncell $x [expr {$ndiff_mid + 0.155}]
    place $pcell $x [expr {$pdiff_mid - 0.18}]

    # sources down and up to the rails
    set source [expr {$x - $strip_x}]
    rect metal1 [expr {$source - 0.115}] $rail(VSS) [expr {$source + 0.115}] $ndiff_mid
    rect metal1 [expr {$source - 0.115}] $pdiff_mid [expr {$source + 0.115}] $rail(VDD)

    # drains joined on metal2, then right at the gate height to the output via
    set drain [expr {$x + $strip_x}]
    via1 $drain $ndiff_mid
    via1 $drain $pdiff_mid
    rect metal2 [expr {$drain - 0.13}] $ndiff_mid [expr {$drain + 0.13}] $pdiff_mid
    set out [expr {$x + $output_x}]
    rect metal2 $drain -0.13 $out 0.13
    via1 $out 0

    # input on metal1 into the gate contact, from the block edge for A
    rect metal1 [expr {max($x + $input_x, $left)}] -0.115 $x 0.115
}

# The first stage's output via is also the second stage's input via, midway
# between the stages. Y leaves on metal1 at the right edge.
rect metal1 [expr {$pitch + $output_x}] -0.115 $right 0.115

# RAILS
# VSS is a p-tap strip under the NMOS, VDD an n-tap strip over the PMOS.
source [file join [file dirname [info script]] tap_rail.tcl]
tap_rail $rail(VSS) psubdiff psubdiffcont
tap_rail $rail(VDD) nsubdiff nsubdiffcont
rect nwell $left $well_bottom $right $well_top

# PORTS
pin VDD $left [expr {$rail(VDD) - 0.25}] [expr {$left + 0.5}] [expr {$rail(VDD) + 0.25}]
pin VSS $left [expr {$rail(VSS) - 0.25}] [expr {$left + 0.5}] [expr {$rail(VSS) + 0.25}]
pin A $left -0.115 [expr {$left + 0.3}] 0.115
pin Y [expr {$right - 0.3}] -0.115 $right 0.115

save digbuf
gds write digbuf
quit -noprompt
