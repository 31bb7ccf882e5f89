# ROW ORDER
# Diode (D) and output (O) units of each side alternate. The pattern repeats
# DA DB OA OB and is mirrored about the centre with the sides exchanged, so the
# LA and LB sides share the centre of the row, and both diode sets and both
# output sets share a centroid one pitch either side of it.
set order {dummy DA DB OA OB DA DB OA OB DB DA OB OA DB DA OB OA dummy}
set pitch 9.2

# UNIT GEOMETRY
set source_x 4.29                       ;# outer m1 strips, either side of the drain
set drain_half 0.115                    ;# half width of the centre (drain) m1 strip
set strip_top 9.845
set pad_bottom 10.005                   ;# m1 gate pads, above the diffusion
set pad_top 10.235
set pad_half 4.125

# M2 TRACKS
array set track {
    VSS {-9.4 -8.4}
    MA  {-7.4 -6.9}
    MB  {-6.2 -5.7}
    LB  {11.0 11.5}
    LA  {12.0 12.5}
}

# GUARD RING CENTRE LINE
set ring_left -5.6
set ring_right [expr {([llength $order] - 1) * $pitch + 5.6}]
set ring_bottom -11.4
set ring_top 13.4

# DRAWING PROCEDURES
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc track_centre {net} {
    lassign $::track($net) bottom top
    return [expr {($bottom + $top) / 2.0}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc gate_to_track {x net} {
    rect metal1 [expr {$x - 0.2}] $::pad_bottom [expr {$x + 0.2}] [lindex $::track($net) 1]
    via1 $x [track_centre $net]
}

proc drain_to_gate {x} {
    rect metal1 [expr {$x - $::drain_half}] [expr {$::strip_top - 0.1}] \
        [expr {$x + $::drain_half}] [expr {$::pad_bottom + 0.1}]
}

# UNIT
# The generator takes w per finger, so w 20 with nf 2 is the schematic's W=40.
# It also gives each finger its own gate pad, which one m1 bar joins.
load collectors_unit
box values 0 0 0 0
set params [dict replace [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    w 20 l 4 nf 2 guard 0 topc 1 botc 0]
sky130::sky130_fd_pr__nfet_01v8_draw $params
rect metal1 -$pad_half $pad_bottom $pad_half $pad_top

# ROW
# Both outer strips are sources and need their own via to VSS, because the
# diffusion alone does not join them.
load collectors
set x 0.0
foreach role $order {
    box values ${x}um 0um ${x}um 0um
    getcell collectors_unit child 0 0

    set side [string index $role 1]
    via1 [expr {$x - $source_x}] [track_centre VSS]
    via1 [expr {$x + $source_x}] [track_centre VSS]
    switch -glob $role {
        dummy {
            drain_to_gate $x
            via1 $x [track_centre VSS]
        }
        D? {
            drain_to_gate $x
            gate_to_track $x L$side
        }
        O? {
            via1 $x [track_centre M$side]
            gate_to_track $x L$side
        }
    }
    set x [expr {$x + $pitch}]
}

# GUARD RING
# The kit's ring is li over psc on the box outline. It gets an m1 ring with
# mcon along each straight run, kept 0.3 um short of the corners like the psc.
box values ${ring_left}um ${ring_bottom}um ${ring_right}um ${ring_top}um
sky130::subconn_guard_draw
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    rect metal1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    if {$y1 == $y2} {
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
    } else {
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
    }
}

# TRACKS
# Every track runs 1 um past the ring on both sides, and VSS drops onto the
# ring where it crosses it.
set track_left [expr {$ring_left - 1.0}]
set track_right [expr {$ring_right + 1.0}]
foreach net [array names track] {
    lassign $track($net) y1 y2
    rect metal2 $track_left $y1 $track_right $y2
}
via1 $ring_left [track_centre VSS]
via1 $ring_right [track_centre VSS]

# PORTS
set index 1
foreach net {VSS LA LB MA MB} {
    lassign $track($net) y1 y2
    box values ${track_left}um ${y1}um [expr {$track_left + 0.5}]um ${y2}um
    label $net c metal2
    port make $index
    incr index
}

gds write collectors.gds
quit -noprompt
