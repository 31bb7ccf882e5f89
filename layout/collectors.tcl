# ROW ORDER
# Diode (D) and output (O) units of each side alternate. The pattern repeats
# DA DB OA OB and is mirrored about the centre with the sides exchanged, so the
# LA and LB sides share the centre of the row, and both diode sets and both
# output sets share a centroid one pitch either side of it.
set units {dummy DA DB OA OB DA DB OA OB DB DA OB OA DB DA OB OA dummy}

# The four cascodes continue the row at its right end, between dummies of
# their own length. Each side's diode and output cascodes sit about the centre
# of the group, so XA and YA (XB and YB) see the same gradient and the same
# neighbours.
set cascodes {dummy CDA CDB COB COA dummy}

# UNIT GEOMETRY
# Both cells are drawn with w 20 and nf 2. The cascode has its gate pads at the
# bottom, towards VCN, so the drains of CDA and CDB can rise on m1 past the
# units' pads to LA and LB.
array set length {unit 4 cascode 2}
set drain_half 0.115                    ;# half width of the centre (drain) m1 strip
set strip_end 9.845                     ;# strip end on the gate pad side
set pad_inner 10.005                    ;# m1 gate pads, beyond the diffusion
set pad_outer 10.235

proc source_x {cell} {
    return [expr {$::length($cell) + 0.29}]
}

proc pitch {cell} {
    return [expr {2 * [source_x $cell] + 0.62}]
}

# M2 TRACKS
array set track {
    VCN {-11.0 -10.5}
    VSS {-9.4 -8.4}
    MA  {-7.4 -6.9}
    MB  {-6.2 -5.7}
    XA  {-5.0 -4.5}
    YA  {-3.8 -3.3}
    XB  {-2.6 -2.1}
    YB  {-1.4 -0.9}
    LB  {11.0 11.5}
    LA  {12.0 12.5}
}

# DRAWING PROCEDURES
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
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

# m1 from y straight up or down to a track
proc riser {x y half net} {
    set centre [track_centre $net]
    rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $centre
    via1 $x $centre
}

proc sources {x offset net} {
    via1 [expr {$x - $offset}] [track_centre $net]
    via1 [expr {$x + $offset}] [track_centre $net]
}

proc drain_to_gate {x sign} {
    rect metal1 [expr {$x - $::drain_half}] [expr {$sign * ($::strip_end - 0.1)}] \
        [expr {$x + $::drain_half}] [expr {$sign * ($::pad_inner + 0.1)}]
}

# CELLS
# The generator takes w per finger, so w 20 with nf 2 is the schematic's W=40.
# It also gives each finger its own gate pad, which one m1 bar joins.
array set pad_side {unit 1 cascode -1}
foreach cell {unit cascode} {
    load collectors_$cell
    box values 0 0 0 0
    set sign $pad_side($cell)
    set params [dict replace [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        w 20 l $length($cell) nf 2 guard 0 \
        topc [expr {$sign > 0}] botc [expr {$sign < 0}]]
    sky130::sky130_fd_pr__nfet_01v8_draw $params
    set pad_half [expr {$length($cell) + 0.125}]
    rect metal1 -$pad_half [expr {$sign * $pad_inner}] $pad_half [expr {$sign * $pad_outer}]
}

# ROW
# Every outer strip needs its own via, because the diffusion alone does not
# join the two sources of a unit.
load collectors
set edge [expr {-[pitch unit] / 2.0}]
foreach {cell roles} [list unit $units cascode $cascodes] {
    set pitch [pitch $cell]
    set source_x [source_x $cell]
    set pad [expr {$pad_side($cell) * $pad_inner}]
    foreach role $roles {
        set x [expr {$edge + $pitch / 2.0}]
        box values ${x}um 0um ${x}um 0um
        getcell collectors_$cell child 0 0

        set side [string index $role end]
        switch -glob $role {
            dummy {
                sources $x $source_x VSS
                via1 $x [track_centre VSS]
                drain_to_gate $x $pad_side($cell)
            }
            D? {
                sources $x $source_x VSS
                via1 $x [track_centre X$side]
                riser $x $pad 0.2 L$side
            }
            O? {
                sources $x $source_x VSS
                via1 $x [track_centre Y$side]
                riser $x $pad 0.2 L$side
            }
            CD? {
                sources $x $source_x X$side
                riser $x $pad 0.2 VCN
                riser $x $strip_end $drain_half L$side
            }
            CO? {
                sources $x $source_x Y$side
                riser $x $pad 0.2 VCN
                via1 $x [track_centre M$side]
            }
        }
        set edge [expr {$edge + $pitch}]
    }
}

# GUARD RING CENTRE LINE
set ring_left [expr {-[pitch unit] / 2.0 - 1.0}]
set ring_right [expr {$edge + 1.0}]
set ring_bottom -11.4
set ring_top 13.4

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
foreach net {VSS LA LB MA MB VCN} {
    lassign $track($net) y1 y2
    box values ${track_left}um ${y1}um [expr {$track_left + 0.5}]um ${y2}um
    label $net c metal2
    port make $index
    incr index
}

gds write collectors.gds
quit -noprompt
