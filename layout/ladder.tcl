set pitch_x 3.62
set pitch_y 11.4
set stages 12
set columns [expr {$stages + 2}]     ;# source, stages 11 to 0, terminator
set rows 5                           ;# B, A, VB, VA, H from the bottom

# UNIT GEOMETRY
# Terminals of the 10/2.5 unit as the kit generator draws it, relative to its origin.
set strip_x 1.395                    ;# diffusion strips at -/+, 0.23 wide
set strip_edge 1.51
set strip_y -0.18                    ;# strip centre, where the vias go
set strip_bottom -5.18
set gate_y 5.14                      ;# top gate contact
set gate_half 1.23
set gate_low 5.025
set gate_high 5.255

# SOURCE GEOMETRY
# The same for the 4/1 pair: strips at -/+1.29 and 0, gate contacts under each finger.
set source_strip 1.29
set source_mid 0.18
set source_top 2.18
set source_gate -2.14
set source_gate_x 0.645
set source_gate_half 1.125

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc vline {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# The kit's ring procedures stop at li, so mcon and a metal1 band are added over each side.
proc ring_metal {x1 y1 x2 y2} {
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect metal1 [expr {$a1 - 0.25}] [expr {$b1 - 0.25}] [expr {$a2 + 0.25}] [expr {$b2 + 0.25}]
        rect mcon [expr {$a1 + 0.4}] [expr {$b1 - 0.085}] [expr {$a2 - 0.4}] [expr {$b2 + 0.085}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect metal1 [expr {$a1 - 0.25}] [expr {$b1 - 0.25}] [expr {$a2 + 0.25}] [expr {$b2 + 0.25}]
        rect mcon [expr {$a1 - 0.085}] [expr {$b1 + 0.4}] [expr {$a2 + 0.085}] [expr {$b2 - 0.4}]
    }
}

# Magic reads back cells that an earlier run left in the folder, so start from none.
foreach cell {ladder ladder_unit ladder_source} {file delete -force $cell.mag}

# LADDER UNIT
load ladder_unit -silent
box values 0 0 0 0
set device [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set device w 10
dict set device l 2.5
dict set device guard 0
dict set device botc 0
sky130::sky130_fd_pr__pfet_01v8_draw $device

# Every unit carries a tap row above its gate contact, which keeps all diffusion within the
# 15 um latch-up distance of a tap. The rows and the well join as the units abut.
set half [expr {$pitch_x / 2}]
rect locali -$half 5.42 $half 5.59
rect nsc [expr {0.3 - $half}] 5.42 [expr {$half - 0.3}] 5.59
rect nsd -$half 5.42 $half 5.59
rect nwell -$half -5.49 $half [expr {$pitch_y - 5.49}]
save ladder_unit

# INPUT SOURCE
# two fingers of the op-amp's bias diode finger, sources outside and the drain in the middle
load ladder_source -silent
box values 0 0 0 0
set device [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set device w 4
dict set device l 1
dict set device nf 2
dict set device guard 0
dict set device topc 0
sky130::sky130_fd_pr__pfet_01v8_draw $device
save ladder_source

load ladder -silent

# ARRAY
# Slots run from column -1 to $columns and from row -1 to $rows, and the outermost slots
# are the dummy ring. Column 0 holds the input source over four dummies, and the terminator
# column holds MT1 and MT2 over three dummies.
proc slot_x {column} {global pitch_x; return [expr {$column * $pitch_x}]}
proc slot_y {row} {global pitch_y; return [expr {$row * $pitch_y}]}

set row_b 0
set row_a 1
set row_vb 2
set row_va 3
set row_h 4
set terminator [expr {$columns - 1}]

proc is_source {column row} {
    global row_h
    return [expr {$column == 0 && $row == $row_h}]
}

proc is_active {column row} {
    global rows terminator row_h row_va
    if {$column < 1 || $column > $terminator || $row < 0 || $row >= $rows} {return 0}
    if {$column == $terminator} {return [expr {$row == $row_h || $row == $row_va}]}
    return 1
}

for {set column -1} {$column <= $columns} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
        if {[is_source $column $row]} continue
        place ladder_unit [slot_x $column] [slot_y $row]
    }
}

# source drain strip level with the H row's via line
set node_y [expr {[slot_y $row_h] + $strip_y}]
set source_y [expr {$node_y - $source_mid}]
place ladder_source 0 $source_y

# WELL AND RINGS
# n-well taps on VDD, substrate taps on VSS outside them
set well_left [expr {[slot_x -1] - 2.4}]
set well_right [expr {[slot_x $columns] + 2.4}]
set well_bottom [expr {[slot_y -1] - 6.3}]
set well_top [expr {[slot_y $rows] + 6.4}]
box values ${well_left}um ${well_bottom}um ${well_right}um ${well_top}um
sky130::nwell_draw
ring_metal $well_left $well_bottom $well_right $well_top

set sub_left [expr {$well_left - 1.6}]
set sub_right [expr {$well_right + 1.6}]
set sub_bottom [expr {$well_bottom - 1.6}]
set sub_top [expr {$well_top + 1.6}]
box values ${sub_left}um ${sub_bottom}um ${sub_right}um ${sub_top}um
sky130::subconn_guard_draw
ring_metal $sub_left $sub_bottom $sub_right $sub_top

set pin_bottom [expr {$sub_bottom - 1.5}]
set pin_top [expr {$pin_bottom + 0.5}]
set pin_left [expr {$sub_left - 1.5}]

# DUMMIES
# A metal1 cap over the gate contact ties gate and strips together. The top row reaches the
# ring through its caps and the bottom row through its strips.
for {set column -1} {$column <= $columns} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
        if {[is_active $column $row] || [is_source $column $row]} continue
        set x [slot_x $column]
        set y [slot_y $row]
        rect metal1 [expr {$x - $strip_edge}] [expr {$y + 4.6}] [expr {$x + $strip_edge}] [expr {$y + $gate_high}]
        if {$row == $rows} {
            vline metal1 $x [expr {$y + $gate_y}] $well_top 0.5
        }
        if {$row == -1} {
            vline metal1 [expr {$x - $strip_x}] [expr {$y + $strip_bottom}] $well_bottom 0.23
            vline metal1 [expr {$x + $strip_x}] [expr {$y + $strip_bottom}] $well_bottom 0.23
        }
    }
}

# In every inner row a metal1 bar from each side ring crosses the ring dummy to the dummy
# beside the stages, or on the left of row H to the source's outer strip.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {[slot_y $row] + $strip_y}]
    if {$row == $row_h} {
        set left_end -$source_strip
    } else {
        set left_end [expr {[slot_x 0] - $strip_x}]
    }
    if {[is_active $terminator $row]} {
        set right_end [expr {[slot_x $columns] - $strip_x}]
    } else {
        set right_end [expr {[slot_x $terminator] - $strip_x}]
    }
    hline metal1 $y $well_left $left_end 0.5
    hline metal1 $y $right_end $well_right 0.5
}

# INPUT SOURCE WIRING
# Both outer strips rise to a cap over the drain strip, which clears it by 0.15 um.
set top [expr {$source_y + $source_top}]
foreach x [list -$source_strip $source_strip] {
    vline metal1 $x [expr {$top - 0.3}] [expr {$top + 0.4}] 0.23
}
hline metal1 [expr {$top + 0.275}] [expr {-$source_strip - 0.115}] [expr {$source_strip + 0.115}] 0.25
set source_gate_y [expr {$source_y + $source_gate}]
hline metal1 $source_gate_y -$source_gate_half $source_gate_half 0.23
via1 -$source_gate_x $source_gate_y
vline metal2 -$source_gate_x $source_gate_y $pin_bottom
via1 0 $node_y

# STAGE WIRING
# In each column N joins the left strips of H and VA, V the right strips of VA and VB, and S
# the left strips of VB, A and B. H's right strip feeds N of the next column on metal2.
for {set column 1} {$column <= $terminator} {incr column} {
    set x [slot_x $column]
    set left [expr {$x - $strip_x}]
    set right [expr {$x + $strip_x}]
    for {set row 0} {$row < $rows} {incr row} {
        set mid($row) [expr {[slot_y $row] + $strip_y}]
    }

    set feed [expr {$column == 1 ? 0 : [slot_x [expr {$column - 1}]] + $strip_x}]
    hline metal2 $node_y $feed $left
    via1 $left $mid($row_h)
    via1 $left $mid($row_va)
    vline metal2 $left $mid($row_h) $mid($row_va)
    via1 $right $mid($row_h)
    via1 $right $mid($row_va)

    # terminator drains to the substrate ring
    if {$column == $terminator} {
        vline metal2 $right $mid($row_va) $sub_top
        via1 $right $sub_top
        continue
    }

    via1 $right $mid($row_vb)
    vline metal2 $right $mid($row_va) $mid($row_vb)

    via1 $left $mid($row_vb)
    via1 $left $mid($row_a)
    via1 $left $mid($row_b)
    vline metal2 $left $mid($row_vb) $mid($row_b)

    via1 $right $mid($row_a)
    via2 $right $mid($row_a)
    via1 $right $mid($row_b)
    via2 $right $mid($row_b)
}

# COLLECTOR BUSES
set bus_end [expr {[slot_x [expr {$terminator - 1}]] + $strip_x + 0.2}]
foreach row [list $row_a $row_b] {
    hline metal3 [expr {[slot_y $row] + $strip_y}] $pin_left $bus_end 0.5
}

# VSS GATE STRAP
# metal1 along rows H, VA and VB, metal2 in every column up to the substrate ring
foreach row [list $row_h $row_va $row_vb] {
    set last [expr {$row == $row_vb ? $terminator - 1 : $terminator}]
    set y [slot_y $row]
    rect metal1 [expr {[slot_x 1] - $gate_half}] [expr {$y + $gate_low}] \
        [expr {[slot_x $last] + $gate_half}] [expr {$y + $gate_high}]
}
for {set column 1} {$column <= $terminator} {incr column} {
    set x [expr {[slot_x $column] - 0.5}]
    set lowest [expr {$column == $terminator ? $row_va : $row_vb}]
    for {set row $lowest} {$row <= $row_h} {incr row} {
        via1 $x [expr {[slot_y $row] + $gate_y}]
    }
    vline metal2 $x [expr {[slot_y $lowest] + $gate_y}] $sub_top
    via1 $x $sub_top
}

# STEERING GATES
# GA left of the column centre, GB right of it, straight down to the pins
for {set column 1} {$column < $terminator} {incr column} {
    set x [slot_x $column]
    foreach {row offset} [list $row_a -0.5 $row_b 0.5] {
        set gate [expr {[slot_y $row] + $gate_y}]
        via1 [expr {$x + $offset}] $gate
        vline metal2 [expr {$x + $offset}] $gate $pin_bottom
    }
}

# PORTS
pin VDD metal1 [expr {$well_left - 0.25}] 0 [expr {$well_left + 0.25}] 0.5 1
pin VSS metal1 [expr {$sub_left - 0.25}] 0 [expr {$sub_left + 0.25}] 0.5 2
pin VBP metal2 [expr {-$source_gate_x - 0.13}] $pin_bottom [expr {-$source_gate_x + 0.13}] $pin_top 3
set index 4
foreach {name offset} {GA -0.5 GB 0.5} {
    for {set bit 0} {$bit < $stages} {incr bit} {
        set x [expr {[slot_x [expr {$stages - $bit}]] + $offset}]
        pin $name$bit metal2 [expr {$x - 0.13}] $pin_bottom [expr {$x + 0.13}] $pin_top $index
        incr index
    }
}
foreach {name row} [list LA $row_a LB $row_b] {
    set y [expr {[slot_y $row] + $strip_y}]
    pin $name metal3 $pin_left [expr {$y - 0.25}] [expr {$pin_left + 0.5}] [expr {$y + 0.25}] $index
    incr index
}

# The trim bench probes N11, so it is labelled on its feed from the source.
box values 0.3um [expr {$node_y - 0.13}]um 0.6um [expr {$node_y + 0.13}]um
label N11 c metal2

save ladder
gds write ladder.gds
quit -noprompt
