# Coordinates sit on the 5 nm grid, finer than a lambda.
snap internal

# HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Via1 with 0.32 um pads on metal1 and metal2
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# UNIT CELLS
# Each unit carries a via1 on its gate pad and on both diffusion strips. Strips
# closer than 0.7 um to the centre get a metal1 jog out to 0.7 um, so that the
# three metal2 stubs of a unit keep their spacing past the gate pad.
set stub_offset 0.7
proc unit {cell type strip_x strip_y gate_y args} {
    load $cell
    box values 0 0 0 0
    set params [sky130::${type}_defaults]
    foreach {key value} [concat {nf 1 guard 0} $args] {
        dict set params $key $value
    }
    sky130::${type}_draw $params
    set terminal_x [expr {max($strip_x, $::stub_offset)}]
    foreach sign {-1 1} {
        rect metal1 [expr {$sign * ($strip_x - 0.115)}] [expr {$strip_y - 0.16}] \
            [expr {$sign * $terminal_x}] [expr {$strip_y + 0.16}]
        via1 [expr {$sign * $terminal_x}] $strip_y
    }
    via1 0 $gate_y
    set ::terminal($cell) [list [expr {-$terminal_x}] $strip_y 0 $gate_y $terminal_x $strip_y]
}

# Strip x, strip centre y and gate via y of each unit. On the 0.15 um devices
# the gate via sits 0.05 um past its pad centre, away from the strips, to keep
# the metal1 spacing.
unit comparator_pair sky130_fd_pr__pfet_01v8_lvt 0.395 0.18 -2.14 w 4 l 0.5 topc 0 botc 1
unit comparator_tail sky130_fd_pr__pfet_01v8_lvt 1.145 0.18 -0.40 w 0.42 l 2 topc 0 botc 1
unit comparator_pcross sky130_fd_pr__pfet_01v8 0.395 0.18 -1.14 w 2 l 0.5 topc 0 botc 1
unit comparator_pclock sky130_fd_pr__pfet_01v8 0.22 0.18 -1.19 w 2 l 0.15 topc 0 botc 1
unit comparator_pgate sky130_fd_pr__pfet_01v8 0.22 0.18 -0.69 w 1 l 0.15 topc 0 botc 1
unit comparator_ncross sky130_fd_pr__nfet_01v8 0.645 -0.155 0.62 w 1 l 1 topc 1 botc 0
unit comparator_ngate sky130_fd_pr__nfet_01v8 0.22 -0.155 0.67 w 1 l 0.15 topc 1 botc 0
unit comparator_switch sky130_fd_pr__nfet_01v8 0.22 -0.155 0.42 w 0.5 l 0.15 topc 1 botc 0

load comparator

# ROWS
# Row, unit centre, unit cell, then the nets of the left strip, gate and right
# strip. Columns -9 to 9 are mirrored about x = 0, the axis of the input pair,
# with the clock inverter on the left and the SR latch on the right. The pair
# runs dummy A B B A dummy (A is XM1, B is XM2), with the drains assigned so that
# the DP strips face DM strips and the TAIL strips face each other. Each latch
# half stacks its PMOS over its NMOS with the same nets in the same columns.
set devices {
    tail   0   comparator_tail   VDD  CKB  TAIL

    pmos -11   comparator_pclock VDD  CLK  CKB
    pmos  -9   comparator_pgate  VDD  LP   RSTN
    pmos  -7   comparator_pcross DP   LM   LP
    pmos  -5   comparator_pair   VDD  -    VDD
    pmos  -3   comparator_pair   TAIL INP  DP
    pmos  -1   comparator_pair   DM   INM  TAIL
    pmos   1   comparator_pair   TAIL INM  DM
    pmos   3   comparator_pair   DP   INP  TAIL
    pmos   5   comparator_pair   VDD  -    VDD
    pmos   7   comparator_pcross LM   LP   DM
    pmos   9   comparator_pgate  SETN LM   VDD
    pmos  11   comparator_pgate  VDD  SETN Q
    pmos  13   comparator_pgate  Q    QB   VDD
    pmos  15   comparator_pgate  VDD  RSTN QB
    pmos  17   comparator_pgate  QB   Q    VDD

    nmos -11   comparator_ngate  VSS  CLK  CKB
    nmos  -9   comparator_switch VSS  LP   RSTN
    nmos  -7   comparator_ncross VSS  LM   LP
    nmos  -5   comparator_switch VSS  CKB  LP
    nmos  -3   comparator_switch VSS  CKB  DP
    nmos   3   comparator_switch DM   CKB  VSS
    nmos   5   comparator_switch LM   CKB  VSS
    nmos   7   comparator_ncross LM   LP   VSS
    nmos   9   comparator_switch SETN LM   VSS
    nmos  11   comparator_ngate  SQ   SETN Q
    nmos  13   comparator_ngate  SQ   QB   VSS
    nmos  15   comparator_ngate  RQ   RSTN QB
    nmos  17   comparator_ngate  RQ   Q    VSS
}
array set row_y {nmos 0 pmos 11.5 tail 16.1}

# TRACKS
# Metal1 tracks at a 0.6 um pitch. The lower channel runs between the PMOS and
# NMOS rows, the upper one between the pair and the tail. In the lower channel
# DP and DM, and LP and LM, have mirrored neighbours. Where a PMOS stub and an
# NMOS stub of different nets share a column, the NMOS net lies lower (DM under
# DP, CKB under INP, SQ under Q, RQ under QB), so the stubs never meet.
set order {INP LP DP DM LM INM CKB CLK RSTN SETN Q QB SQ}
foreach net $order {
    set lower($net) [expr {8.7 - 0.6 * [lsearch $order $net]}]
}
set lower(RQ) $lower(SQ)
array set upper {TAIL 14.5 CKB 15.1}
array set rail {VDD 17.6 VSS -1.5}
set left -12.6
set right 18.6

# Channels that each row reaches
array set channels {tail {upper rail} pmos {lower upper rail} nmos {lower rail}}

# PLACEMENT AND STUBS
# Every terminal rises or drops on metal2 to each track of its net that its row
# reaches, with a via1 on the track.
foreach {row x cell left_net gate_net right_net} $devices {
    set y $row_y($row)
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0

    foreach net [list $left_net $gate_net $right_net] {dx dy} $terminal($cell) {
        if {$net eq "-"} {
            continue
        }
        set xs [expr {$x + $dx}]
        set ys [list [expr {$y + $dy}]]
        foreach channel $channels($row) {
            if {[info exists ${channel}($net)]} {
                set yt [set ${channel}($net)]
                lappend ys $yt
                via1 $xs $yt
                lappend span($channel,$net) $xs
            }
        }
        rect metal2 [expr {$xs - 0.16}] [tcl::mathfunc::min {*}$ys] [expr {$xs + 0.16}] [tcl::mathfunc::max {*}$ys]
    }
}

# Dummy gates tie to their left strip, which goes to VDD.
foreach x {-5 5} {
    set y $row_y(pmos)
    rect metal1 [expr {$x - 0.51}] [expr {$y - 2.30}] [expr {$x + 0.16}] [expr {$y - 1.98}]
    rect metal1 [expr {$x - 0.51}] [expr {$y - 2.30}] [expr {$x - 0.28}] [expr {$y - 1.82}]
}

# DP and DM run over the same columns, and CKB passes both latch halves alike,
# for equal capacitance on the two sides.
foreach net {DP DM CKB} {
    set extent [expr {max(-[tcl::mathfunc::min {*}$span(lower,$net)], [tcl::mathfunc::max {*}$span(lower,$net)])}]
    lappend span(lower,$net) -$extent $extent
}

# The clock and output tracks run to the block edge.
lappend span(lower,CLK) [expr {$left + 0.16}]
lappend span(lower,Q) [expr {$right - 0.16}]

foreach key [array names span] {
    lassign [split $key ,] channel net
    set y [set ${channel}($net)]
    set xs $span($key)
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.16}]
}

# RAILS
# VDD is an n-tap strip over the tail, VSS a p-tap strip under the NMOS row.
source [file join [file dirname [info script]] tap_rail.tcl]
tap_rail $rail(VDD) nsubdiff nsubdiffcont
tap_rail $rail(VSS) psubdiff psubdiffcont

# One n-well holds every PMOS, tied to VDD by the rail.
rect nwell [expr {$left - 0.2}] [expr {$row_y(pmos) - 2.6}] [expr {$right + 0.2}] [expr {$rail(VDD) + 0.6}]

# PORTS
# Each label sits at the left end of its track, Q at the right end. LP and LM
# are labelled too, because the benches probe them.
proc tag {net y x} {
    box values [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.1}]]
    label $net c metal1
}
set index 1
foreach net {VDD VSS INP INM CLK Q} {
    if {$net in {VDD VSS}} {
        tag $net $rail($net) $left
    } elseif {$net eq "Q"} {
        tag $net $lower($net) [expr {$right - 0.3}]
    } else {
        tag $net $lower($net) [expr {[tcl::mathfunc::min {*}$span(lower,$net)] - 0.16}]
    }
    port make $index
    incr index
}
foreach net {LP LM} {
    tag $net $lower($net) [expr {[tcl::mathfunc::min {*}$span(lower,$net)] - 0.16}]
}

gds write comparator
quit -noprompt
