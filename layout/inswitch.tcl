# Coordinates sit on the 5 nm grid, finer than a lambda.
snap internal

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Vertical wire between two heights
proc riser {layer x y1 y2 {width 0.26}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# The metal1 pad is long in y for a riser, the metal2 pad long in x for a track.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.13}]
}

# Ports are numbered in the order of the schematic's subcircuit line.
set port_order {VDD VSS G0 G1 CAL AZ PT4 PT8 PT16 PT32 NT4 NT8 NT16 NT32 REF OUT AP AM}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $::port_order $name] + 1}]
}

# LOGIC ROW GEOMETRY
# VSS rail on y = 0, NMOS above it, poly contacts in the gap, PMOS in the
# n-well and the VDD rail on top. Every input poly runs through both devices.
set ndiff {0.6 1.02}
set pdiff_bottom 1.75
set gate_contact 1.385
set vdd_y 4.4
set row_tracks {1.95 2.41 2.87 3.33 3.79}     ;# metal2 over the PMOS
set drop_y 0.81                               ;# output vias over the NMOS

# GATE CELLS
# Each source and drain column has a role in the NMOS and in the PMOS: rail,
# out, or none for the uncontacted nodes inside the series PMOS stack.
proc gate_cell {name polys columns nmos_roles pmos_roles pmos_width} {
    global ndiff pdiff_bottom gate_contact vdd_y drop_y
    load $name -silent
    lassign $ndiff nbottom ntop
    set ptop [expr {$pdiff_bottom + $pmos_width}]
    set left [expr {[lindex $columns 0] - 0.145}]
    set right [expr {[lindex $columns end] + 0.145}]
    rect ndiff $left $nbottom $right $ntop
    rect pdiff $left $pdiff_bottom $right $ptop

    foreach x $polys {
        riser poly $x [expr {$nbottom - 0.13}] [expr {$ptop + 0.13}] 0.15
        riser poly $x [expr {$gate_contact - 0.165}] [expr {$gate_contact + 0.165}] 0.27
        riser polycont $x [expr {$gate_contact - 0.085}] [expr {$gate_contact + 0.085}] 0.17
        riser locali $x [expr {$gate_contact - 0.175}] [expr {$gate_contact + 0.175}] 0.17
        riser metal1 $x [expr {$gate_contact - 0.185}] [expr {$gate_contact + 0.185}] 0.23
        riser viali $x [expr {$gate_contact - 0.085}] [expr {$gate_contact + 0.085}] 0.17
    }

    set outputs {}
    foreach x $columns nrole $nmos_roles prole $pmos_roles {
        riser ndiffc $x [expr {$nbottom + 0.06}] [expr {$ntop - 0.06}] 0.17
        riser locali $x [expr {$nbottom - 0.02}] [expr {$ntop + 0.02}] 0.17
        if {$nrole eq "rail"} {
            riser locali $x -0.085 $ntop 0.17
        } else {
            lappend outputs $x
        }
        if {$prole ne ""} {
            riser pdiffc $x [expr {$pdiff_bottom + 0.06}] [expr {$ptop - 0.06}] 0.17
            riser locali $x [expr {$pdiff_bottom - 0.02}] [expr {$ptop + 0.02}] 0.17
        }
        if {$prole eq "rail"} {
            riser locali $x $pdiff_bottom [expr {$vdd_y + 0.085}] 0.17
        }
    }

    # The last column is the output of both devices. Parallel NMOS outputs
    # join on a metal1 bar, which passes over the VSS columns.
    set out [lindex $columns end]
    riser locali $out [expr {$nbottom - 0.02}] [expr {$ptop + 0.02}] 0.17
    if {[llength $outputs] > 1} {
        foreach x $outputs {
            riser viali $x [expr {$drop_y - 0.085}] [expr {$drop_y + 0.085}] 0.17
        }
        rect metal1 [expr {[lindex $outputs 0] - 0.145}] [expr {$drop_y - 0.16}] \
            [expr {$out + 0.145}] [expr {$drop_y + 0.16}]
    }
    save $name
}

gate_cell inswitch_inv {0} {-0.24 0.42} {rail out} {rail out} 1
gate_cell inswitch_nor2 {0 0.48} {-0.24 0.24 0.9} {out rail out} {rail {} out} 2
gate_cell inswitch_nor3 {0 0.48 0.96} {-0.24 0.24 0.72 1.38} {rail out rail out} {rail {} {} out} 2

# cell pitch, output column, via column for the output drop
set gate_types {
    inv  {1.3  0.42 0.42}
    nor2 {1.75 0.9  0.33}
    nor3 {2.2  1.38 0.72}
}

# SWITCH UNIT
# lvt NMOS 4/0.15 with its gate contact on top. The strips at x = -0.22 and
# +0.22 run from y = -2.155 to 1.845, and the gate pad sits at y = 2.12.
load inswitch_switch -silent
box values 0 0 0 0
set params [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
dict set params w 4
dict set params l 0.15
dict set params guard 0
dict set params topc 1
dict set params botc 0
sky130::sky130_fd_pr__nfet_01v8_lvt_draw $params
save inswitch_switch

load inswitch -silent

# LOGIC ROW
# The gain decode sits over the axis of the switch row, the CAL and AZ decode
# over the calibration switches on the N side. PMOS stacks list their inputs
# from the VDD side.
set gates {
    IG1 inv  {G1}            G1B
    TG1 inv  {G1B}           G1T
    IG0 inv  {G0}            G0B
    TG0 inv  {G0B}           G0T
    D32 nor3 {CALT G1B G0B}  EN32
    D16 nor3 {CALT G1B G0T}  EN16
    D8  nor3 {CALT G1T G0B}  EN8
    D4  nor3 {CALT G1T G0T}  EN4
    TC  inv  {CALB}          CALT
    R   nor2 {CALB AZT}      ENR
    Z   nor2 {CALB AZB}      ENZ
    IC  inv  {CAL}           CALB
    TA  inv  {AZB}           AZT
    IA  inv  {AZ}            AZB
}
array set row_track {G1B 0 G1T 1 G0B 2 G0T 3 CALT 4 CALB 0 AZT 1 AZB 2}
set block_inputs {G0 G1 CAL AZ}
set channel {EN4 EN8 EN16 EN32 CALT ENR ENZ}

set row_width 0
foreach {name type inputs output} $gates {
    set row_width [expr {$row_width + [lindex [dict get $gate_types $type] 0]}]
}
set x [expr {-$row_width / 2}]
foreach {name type inputs output} $gates {
    lassign [dict get $gate_types $type] width out_x drop_x
    set origin [expr {$x + 0.5}]
    box values [format %.3fum $origin] 0 [format %.3fum $origin] 0
    getcell inswitch_$type child 0 0

    foreach net $inputs {
        if {$net in $block_inputs} {
            # block input: stacked vias up to metal3, out over the VDD rail
            via1 $origin $gate_contact
            via2 $origin $gate_contact
            riser metal3 $origin $gate_contact [expr {$vdd_y + 0.9}] 0.38
            pin $net metal3 [expr {$origin - 0.19}] [expr {$vdd_y + 0.6}] \
                [expr {$origin + 0.19}] [expr {$vdd_y + 0.9}]
        } else {
            set y [lindex $row_tracks $row_track($net)]
            riser metal1 $origin [expr {$gate_contact - 0.185}] [expr {$y + 0.17}]
            via1 $origin $y
            lappend row_pins($net) $origin
        }
        set origin [expr {$origin + 0.48}]
    }

    if {[info exists row_track($output)]} {
        set out [expr {$x + 0.5 + $out_x}]
        set y [lindex $row_tracks $row_track($output)]
        riser locali $out [lindex $ndiff 0] [expr {$y + 0.1}] 0.17
        mcon $out $y
        via1 $out $y
        lappend row_pins($output) $out
    }
    if {$output in $channel} {
        set drop [expr {$x + 0.5 + $drop_x}]
        if {$type eq "inv"} {
            mcon $drop $drop_y
        }
        via1 $drop $drop_y
        via2 $drop $drop_y
        lappend drops $output $drop
    }
    set x [expr {$x + $width}]
}

foreach net [array names row_pins] {
    set xs [lsort -real $row_pins($net)]
    track [lindex $row_tracks $row_track($net)] [lindex $xs 0] [lindex $xs end]
}

# SWITCH ROW
# Units from the axis outward, P side at -x and N side at +x, all in one
# orientation. A P unit has its tap strip outside and AP inside, and the N
# unit of the same gain is wired as its mirror image.
set pitch 1.8
set pairs {
    EN4  PT4  NT4
    EN8  PT8  NT8
    EN16 PT16 NT16
    EN32 PT32 NT32
}
set units {}
foreach {enable ptap ntap} $pairs {
    lappend units [list $enable $ptap] [list $enable $ntap]
}
lappend units {CALT REF} {ENR REF} {dummy dummy} {ENZ OUT} {dummy dummy} {dummy dummy}

set ring_top -4.5
set switch_y [expr {$ring_top - 2.635}]
set strip_bottom [expr {$switch_y - 2.155}]
set ring_bottom [expr {$strip_bottom - 0.4}]
set ring_x [expr {6.5 * $pitch + 0.8}]
set bus_y [expr {$ring_bottom - 0.6}]
set ref_y [expr {$bus_y - 0.5}]
set jog_y [expr {$ref_y - 0.5}]
set port_top [expr {$jog_y - 0.5}]
set bottom [expr {$port_top - 0.6}]

# Each tap port sits under the switches of its own gain. A switch wired to
# another tap stops short of the port below it and reaches the other one on
# metal2 at jog_y.
set k 0
foreach gain {4 8 16 32} {
    set offset [expr {($k + 0.5) * $pitch + 0.22}]
    set port_x(PT$gain) [expr {-$offset}]
    set port_x(NT$gain) $offset
    incr k
}
set port_x(OUT) [expr {5.5 * $pitch + 0.22}]

# ENABLE CHANNEL
# Between the VSS rail and the substrate ring: decode outputs come down on
# metal3 and the switch gates rise on metal1.
foreach net $channel {
    set channel_y($net) [expr {-0.75 - 0.5 * [lsearch $channel $net]}]
}
foreach {net x} $drops {
    riser metal3 $x $channel_y($net) [expr {$drop_y + 0.19}] 0.38
    via2 $x $channel_y($net)
    lappend channel_pins($net) $x
}

set gate_y [expr {$switch_y + 2.12}]
set k 0
foreach unit $units {
    lassign $unit gate outer
    set side [expr {$k % 2 ? 1 : -1}]
    set x [expr {$side * ($k / 2 + 0.5) * $pitch}]
    box values [format %.3fum $x] [format %.3fum $switch_y] [format %.3fum $x] [format %.3fum $switch_y]
    getcell inswitch_switch child 0 0
    set outer_x [expr {$x + $side * 0.22}]
    set inner_x [expr {$x - $side * 0.22}]
    incr k

    if {$gate eq "dummy"} {
        riser metal1 $x $gate_y [expr {$ring_top + 0.2}]
        mcon $x $ring_top
        foreach strip [list $outer_x $inner_x] {
            riser metal1 $strip [expr {$ring_bottom - 0.2}] $strip_bottom 0.23
            mcon $strip $ring_bottom
        }
        continue
    }

    riser metal1 $x $gate_y [expr {$channel_y($gate) + 0.17}]
    via1 $x $channel_y($gate)
    lappend channel_pins($gate) $x

    riser metal1 $inner_x $bus_y $strip_bottom 0.23
    via1 $inner_x $bus_y

    if {$outer eq "REF"} {
        riser metal1 $outer_x $ref_y $strip_bottom 0.23
        via1 $outer_x $ref_y
        continue
    }
    if {abs($port_x($outer) - $outer_x) < 0.001} {
        riser metal1 $outer_x $port_top $strip_bottom 0.23
        continue
    }
    riser metal1 $outer_x $jog_y $strip_bottom 0.23
    via1 $outer_x $jog_y
    via1 $port_x($outer) $jog_y
    track $jog_y $outer_x $port_x($outer)
}

# A gain enable spans equally far either side of the axis, so the P and N
# switch of a pair see the same wire.
foreach net $channel {
    set xs [lsort -real $channel_pins($net)]
    set left [lindex $xs 0]
    set right [lindex $xs end]
    if {[lsearch {EN4 EN8 EN16 EN32} $net] >= 0} {
        set right [expr {max(-$left, $right)}]
        set left [expr {-$right}]
    }
    track $channel_y($net) $left $right
}

# AP, AM AND REF BUSES
set bus_start [expr {0.5 * $pitch - 0.42}]
set bus_end [expr {5.5 * $pitch - 0.02}]
set ref_end [expr {4.5 * $pitch + 0.42}]
rect metal2 -$bus_end [expr {$bus_y - 0.15}] -$bus_start [expr {$bus_y + 0.15}]
rect metal2 $bus_start [expr {$bus_y - 0.15}] $bus_end [expr {$bus_y + 0.15}]
rect metal2 -$ref_end [expr {$ref_y - 0.15}] $ref_end [expr {$ref_y + 0.15}]

# SUBSTRATE RING
# li over psc only, so the switch wires cross it. Its sides carry metal1 up
# to the VSS rail.
box values [format %.3fum -$ring_x] [format %.3fum $ring_bottom] [format %.3fum $ring_x] [format %.3fum $ring_top]
sky130::subconn_guard_draw
foreach x [list -$ring_x $ring_x] {
    rect metal1 [expr {$x - 0.145}] [expr {$ring_bottom - 0.145}] [expr {$x + 0.145}] 0
    rect viali [expr {$x - 0.085}] [expr {$ring_bottom + 0.3}] [expr {$x + 0.085}] [expr {$ring_top - 0.3}]
}

# RAILS AND WELL
set rail_x [expr {$ring_x + 0.145}]
foreach {y diffusion contact} [list 0 psd psc $vdd_y nsd nsc] {
    rect locali -$rail_x [expr {$y - 0.085}] $rail_x [expr {$y + 0.085}]
    rect $diffusion [expr {-$rail_x + 0.2}] [expr {$y - 0.085}] [expr {$rail_x - 0.2}] [expr {$y + 0.085}]
    rect $contact [expr {-$rail_x + 0.5}] [expr {$y - 0.085}] [expr {$rail_x - 0.5}] [expr {$y + 0.085}]
    rect viali [expr {-$rail_x + 0.5}] [expr {$y - 0.085}] [expr {$rail_x - 0.5}] [expr {$y + 0.085}]
    rect metal1 -$rail_x [expr {$y - 0.24}] $rail_x [expr {$y + 0.24}]
}
rect nwell -$rail_x 1.45 $rail_x [expr {$vdd_y + 0.45}]

# PORTS
pin VDD metal1 -$rail_x [expr {$vdd_y - 0.24}] [expr {-$rail_x + 0.5}] [expr {$vdd_y + 0.24}]
pin VSS metal1 -$rail_x -0.24 [expr {-$rail_x + 0.5}] 0.24
foreach net [array names port_x] {
    riser metal1 $port_x($net) $bottom $port_top 0.23
    pin $net metal1 [expr {$port_x($net) - 0.115}] $bottom [expr {$port_x($net) + 0.115}] [expr {$bottom + 0.3}]
}
pin REF metal2 -$ref_end [expr {$ref_y - 0.15}] [expr {-$ref_end + 0.4}] [expr {$ref_y + 0.15}]
pin AP metal2 [expr {-$bus_start - 0.4}] [expr {$bus_y - 0.15}] -$bus_start [expr {$bus_y + 0.15}]
pin AM metal2 $bus_start [expr {$bus_y - 0.15}] [expr {$bus_start + 0.4}] [expr {$bus_y + 0.15}]

save inswitch
gds write inswitch.gds
quit -noprompt
