# Coordinates sit on the 5 nm grid, finer than a lambda.
snap internal

# ROW ORDER
# Gate and drain of each mirror unit, left to right, with a dummy at each end.
# The left half runs DA DB OA OB OA OB DA DB and the right half mirrors it, so
# the mirrors alternate in each half and all four devices share the row's centre.
set row {
    {VDD VDD}
    {MA XA} {MB XB} {MA YA} {MB YB} {MA YA} {MB YB} {MA XA} {MB XB}
    {MB XB} {MA XA} {MB YB} {MA YA} {MB YB} {MA YA} {MB XB} {MA XA}
    {VDD VDD}
}

# Source and drain of each cascode, left to right. Each mirror's cascodes run
# diode, output, output, diode, so that both devices share a centre.
set cascodes {
    {XA MA} {YA D1} {YA D1} {XA MA}
    {XB MB} {YB D2} {YB D2} {XB MB}
}

# HELPERS
source [file join [file dirname [info script]] array_helpers.tcl]

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Via1 from a strip or stub at x onto the track of net. Each track is drawn
# at the end, across every via that it has collected.
proc drop {net x} {
    via via1 $x $::level($net)
    lappend ::reach($net) $x
}

# Metal3 from a drain strip at x up to y, where it lands on a track or ends
proc riser {x y {net ""}} {
    stack $x $::ystack
    rect metal3 [expr {$x - 0.2}] $::ystack [expr {$x + 0.2}] $y
    if {$net ne ""} {
        via via2 $x $y
        lappend ::reach($net) $x
    }
}

# Strip of a device from its end down to the ring's bottom side
proc to_ring {x ystrip} {
    rect metal1 [expr {$x - 0.115}] $::ring_bottom [expr {$x + 0.115}] $ystrip
}

# Drain strip of a device at x y onto its gate contact
proc drain_to_gate {cell x y} {
    rect metal1 [expr {$x + 0.4}] [expr {$y + $::high($cell) - 0.1}] \
        [expr {$x + $::strip($cell) + 0.115}] [expr {$y + $::gate($cell) + 0.115}]
}

# UNIT CELLS
# Single-finger devices with the gate contact on top, the source strip on the
# left and the drain strip on the right.
foreach {cell type w l} {
    compmirror_unit    sky130_fd_pr__pfet_01v8     8  4
    compmirror_cascode sky130_fd_pr__pfet_01v8_lvt 8  2
    compmirror_source  sky130_fd_pr__pfet_01v8     2  1
    compmirror_pupper  sky130_fd_pr__pfet_01v8_lvt 10 1
    compmirror_plower  sky130_fd_pr__pfet_01v8_lvt 1  3
    compmirror_nupper  sky130_fd_pr__nfet_01v8     10 1
    compmirror_nlower  sky130_fd_pr__nfet_01v8     1  3
} {
    device $cell $type w $w l $l nf 1 guard 0 topc 1 botc 0
    # strip centres, strip ends and gate contact centre as the generator draws them
    set nmos [string match *nfet* $type]
    set strip($cell) [expr {$l / 2.0 + 0.145}]
    set low($cell) [expr {-$w / 2.0 - ($nmos ? 0.155 : 0.18)}]
    set high($cell) [expr {$w / 2.0 - ($nmos ? 0.155 : 0.18)}]
    set gate($cell) [expr {$w / 2.0 + ($nmos ? 0.12 : 0.14)}]
}

load compmirror

# FLOORPLAN
# From the left: the bias NMOS in a substrate ring, then one n-well ring
# around the bias PMOS, the cascode row and the mirror row. The two W=8 rows
# sit at y 0 side by side, with the X and Y tracks running over both.
set ring_bottom -4.8
set ring_top 7.2
set pleft 0.0
set pright 13.4
set nleft 14.6
set cascode_first 25.5
set cascode_pitch 3.2
set row_first 52.5
set row_pitch 5.0
set nright [expr {$row_first + ([llength $row] - 1) * $row_pitch + 3.1}]
set edge [expr {$ring_top + 0.5}]
set ystack 2.4

# Track centres
array set level {
    XA -3.2  YA -1.9  XB -0.6  YB 0.7
    MA 4.9  MB 5.7  VCP 6.5
    VCNLOW -3.2  VCPLOW 0.5  SX 5.7  VCN 6.5
}

# The gate contacts of XGP1, XGP2 and the bias NMOS lie on one line, VCN's
# track over the NMOS and VCP's from XGP1 on.
set ygate 6.5
set jumper {5.4 5.95}
foreach cell {compmirror_pupper compmirror_plower compmirror_nupper compmirror_nlower} {
    set ybias($cell) [expr {$ygate - $gate($cell)}]
}

# BIAS NMOS
# XSN1, XGN1, XGN2 and XSN2, each copy beside its original and all four the
# same way round. The 1/3 devices sit high, level with the gates of the 10/1.
set x(XSN1) 2.4
set x(XGN1) 6.6
set x(XGN2) 9.78
set x(XSN2) 11.98
set cell compmirror_nlower
foreach name {XSN1 XGN1} {
    place $cell $x($name) $ybias($cell)
    to_ring [expr {$x($name) - $strip($cell)}] [expr {$ybias($cell) + $low($cell)}]
}
foreach name {XGN2 XSN2} {
    place compmirror_nupper $x($name) $ybias(compmirror_nupper)
}
foreach name {XSN1 XGN1 XGN2 XSN2} {
    drop VCN $x($name)
}

# NX between facing strips, SX, VCP and VCN on tracks
set strip_nlower $strip(compmirror_nlower)
set strip_nupper $strip(compmirror_nupper)
band metal1 [expr {$x(XGN1) + $strip_nlower - 0.115}] \
    [expr {$x(XGN2) - $strip_nupper + 0.115}] $jumper
drop SX [expr {$x(XSN1) + $strip_nlower}]
drop SX [expr {$x(XSN2) - $strip_nupper}]
drop VCPLOW [expr {$x(XSN2) + $strip_nupper}]
drop VCNLOW [expr {$x(XGN2) + $strip_nupper}]
drain_to_gate compmirror_nupper $x(XGN2) $ybias(compmirror_nupper)

ring p $pleft $ring_bottom $pright $ring_top

# BIAS PMOS
# XBS sits low beside the ring's side and passes VCN to XGN2 on the lower track.
# XGP1 and XGP2 follow, their PX strips facing, with XGP2's drain on its gate.
set x(XBS) 16.0
set x(XGP1) 19.6
set x(XGP2) 22.8
set ysource -3.0
set cell compmirror_source
place $cell $x(XBS) $ysource
to_ring [expr {$x(XBS) - $strip($cell)}] [expr {$ysource + $low($cell)}]
drop VCNLOW [expr {$x(XBS) + $strip($cell)}]

# VBP to the top edge
set yvbp [expr {$ysource + $gate($cell)}]
stack $x(XBS) $yvbp
rect metal3 [expr {$x(XBS) - 0.2}] $yvbp [expr {$x(XBS) + 0.2}] $edge

set cell compmirror_plower
place $cell $x(XGP1) $ybias($cell)
to_ring [expr {$x(XGP1) - $strip($cell)}] [expr {$ybias($cell) + $low($cell)}]
drop VCP $x(XGP1)
set strip_plower $strip($cell)

set cell compmirror_pupper
set strip_pupper $strip($cell)
place $cell $x(XGP2) $ybias($cell)
band metal1 [expr {$x(XGP1) + $strip_plower - 0.115}] \
    [expr {$x(XGP2) - $strip_pupper + 0.115}] $jumper
drain_to_gate $cell $x(XGP2) $ybias($cell)
drop VCP $x(XGP2)
drop VCPLOW [expr {$x(XGP2) + $strip_pupper}]

# CASCODE ROW
set strip_cascode $strip(compmirror_cascode)
set ycontact $gate(compmirror_cascode)
for {set k 0} {$k < [llength $cascodes]} {incr k} {
    lassign [lindex $cascodes $k] source drain
    set xc [expr {$cascode_first + $k * $cascode_pitch}]
    place compmirror_cascode $xc 0
    drop $source [expr {$xc - $strip_cascode}]
    rect metal1 [expr {$xc - 0.16}] $ycontact [expr {$xc + 0.16}] $level(VCP)
    drop VCP $xc
    set xdrain [expr {$xc + $strip_cascode}]
    if {$drain in {MA MB}} {
        riser $xdrain $level($drain) $drain
    } else {
        riser $xdrain $edge
        lappend outputs($drain) $xdrain
    }
}

# MIRROR ROW
set cell compmirror_unit
set strip_unit $strip($cell)
set ycontact $gate($cell)
for {set k 0} {$k < [llength $row]} {incr k} {
    lassign [lindex $row $k] gate_net drain
    set xu [expr {$row_first + $k * $row_pitch}]
    place $cell $xu 0
    to_ring [expr {$xu - $strip_unit}] $low($cell)
    if {$gate_net eq "VDD"} {
        # Dummies: drain to the ring, gate contact to the source strip
        to_ring [expr {$xu + $strip_unit}] $low($cell)
        rect metal1 [expr {$xu - $strip_unit - 0.115}] [expr {$high($cell) - 0.1}] \
            [expr {$xu - $strip_unit + 0.3}] [expr {$ycontact + 0.115}]
        continue
    }
    drop $drain [expr {$xu + $strip_unit}]
    rect metal1 [expr {$xu - 0.16}] $ycontact [expr {$xu + 0.16}] $level($gate_net)
    drop $gate_net $xu
}

# WELL AND RINGS
ring n $nleft $ring_bottom $nright $ring_top
rect nwell [expr {$nleft - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$nright + 0.5}] $edge

# TRACKS
# Channel tracks are 0.4 um wide, tracks over the devices 0.5 um.
foreach net [array names reach] {
    set half [expr {$net in {MA MB VCP VCN} ? 0.2 : 0.25}]
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    if {$net eq "VCN"} {
        set x1 [expr {$pleft - 0.3}]
    }
    band metal2 $x1 $x2 [track $level($net) $half]
    set left($net) $x1
}

# PORTS
foreach {net xpin} [list VDD $nleft VSS $pleft] index {1 2} {
    pin $net metal1 $xpin [expr {$ring_bottom - 0.115}] \
        [expr {$xpin + 1.0}] [expr {$ring_bottom + 0.115}] $index
}
pin VBP metal3 [expr {$x(XBS) - 0.2}] [expr {$edge - 0.5}] [expr {$x(XBS) + 0.2}] $edge 3
foreach net {MA MB VCN} index {4 5 8} {
    pin $net metal2 $left($net) [expr {$level($net) - 0.2}] \
        [expr {$left($net) + 0.5}] [expr {$level($net) + 0.2}] $index
}

# The two output cascodes of each mirror meet on metal3 at the top edge.
foreach net {D1 D2} index {6 7} {
    lassign $outputs($net) x1 x2
    pin $net metal3 [expr {$x1 - 0.2}] [expr {$edge - 0.5}] [expr {$x2 + 0.2}] $edge $index
}

gds write compmirror
quit -noprompt
