# Coordinates sit on the 5 nm grid, finer than a lambda.
snap internal

set pitch 1.17          ;# the generator's own array pitch, at which the rpm of neighbours merges
set head 2.08           ;# poly past each end of the body, contact included

# SEGMENT LENGTHS
# Segments 5 to 12 share one 10.1 kOhm bar, which the dummies use too.
set length {1 3.26 2 5.0 3 10.09 4 17.95 unit 20.33}

# COLUMN ORDER
# P1 N1 N2 P2, then the same for every following pair of segments, so each P
# segment sits beside its N twin and the offsets of successive pairs cancel.
set columns {dummy}
for {set pair 1} {$pair <= 11} {incr pair 2} {
    set next [expr {$pair + 1}]
    lappend columns "P $pair" "N $pair" "N $next" "P $next"
}
lappend columns dummy

# STRING NODES
set nodes(P) {INP PT32 PT16 PT8 PT4 P5 P6 P7 P8 P9 P10 P11 REF}
set nodes(N) {INN NT32 NT16 NT8 NT4 N5 N6 N7 N8 N9 N10 N11 OUT}

# HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vline {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# via1 with 0.32 um pads on both metals
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc segment_cell {name} {
    if {$name in {1 2 3 4}} {
        return fbnet_seg$name
    }
    return fbnet_unit
}

# SEGMENT CELLS
# The generator centres each bar on the origin.
dict for {name l} $length {
    load [segment_cell $name] -silent
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set params l $l
    dict set params guard 0
    sky130::sky130_fd_pr__res_high_po_0p69_draw $params
    save [segment_cell $name]
}

# ARRAY
# Every bar stands on y = 0, so the bottom heads line up along the tap edge.
load fbnet -silent
set index 0
foreach column $columns {
    set x [expr {$index * $pitch}]
    if {$column eq "dummy"} {
        set name unit
    } else {
        lassign $column chain name
        if {$name > 4} {set name unit}
    }
    set l [dict get $length $name]
    set top [expr {$l + 2 * $head - 0.03}]     ;# upper edge of the top pad
    set centre [expr {$l / 2.0 + $head}]
    box values [um $x] [um $centre] [um $x] [um $centre]
    getcell [segment_cell $name] child 0 0

    # Record both ends of every bar by net.
    if {$column ne "dummy"} {
        lassign $column chain segment
        set low [lindex $nodes($chain) [expr {$segment - 1}]]
        set high [lindex $nodes($chain) $segment]
        if {$segment % 2 == 0} {
            lassign [list $high $low] low high
        }
        lappend ends($low) [list $index bottom 0.03]
        lappend ends($high) [list $index top $top]
        set group [expr {($index - 1) / 4}]
        if {![info exists group_top($group)] || $top > $group_top($group)} {
            set group_top($group) $top
        }
    }
    incr index
}
set count $index

# ENDS
# The two ends of every inner node sit on the same edge. Neighbours join on the
# inner track, the others on the outer track, whose stubs pass outside the
# inner pair.
set bottom_track {-0.6 -1.2}
set edge -3.4                                ;# lower end of every port stub
foreach net [array names ends] {
    set first [lindex $ends($net) 0]
    lassign $first column side y
    set x [expr {$column * $pitch}]
    if {[llength $ends($net)] == 1} {
        via1 $x 0.5
        vline metal2 $x 0.5 $edge 0.26
        set outlet($net) $x
        continue
    }

    set second [lindex $ends($net) 1]
    set left [expr {min($column, [lindex $second 0])}]
    set right [expr {max($column, [lindex $second 0])}]
    set level [expr {$right - $left == 1 ? 0 : 1}]
    if {$side eq "bottom"} {
        set track [lindex $bottom_track $level]
    } else {
        set base $group_top([expr {($left - 1) / 4}])
        set track [expr {$base + 0.45 + 0.6 * $level}]
    }
    foreach end $ends($net) {
        lassign $end column side y
        vline metal1 [expr {$column * $pitch}] [expr {$side eq "bottom" ? 0.5 : $y - 0.5}] $track
    }
    hline metal1 $track [expr {$left * $pitch - 0.15}] [expr {$right * $pitch + 0.15}]

    # TAP OUTLETS
    # A tap leaves its track on metal2 half a pitch right of its left end and
    # runs straight down to the tap edge, over the bars where it must.
    if {[string match ?T* $net]} {
        set x [expr {($left + 0.5) * $pitch}]
        via1 $x $track
        vline metal2 $x $track $edge 0.26
        set outlet($net) $x
    }
}

# GUARD RING
set ring_left -1.5
set ring_right [expr {($count - 1) * $pitch + 1.5}]
set ring_bottom -2.4
set unit_top [expr {[dict get $length unit] + 2 * $head - 0.03}]
set ring_top [expr {$unit_top + 2.2}]
box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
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

# DUMMIES
# Both heads of each dummy go to the ring beside it.
foreach {x ring} [list 0 $ring_left [expr {($count - 1) * $pitch}] $ring_right] {
    foreach y [list 1.0 [expr {$unit_top - 1.0}]] {
        hline metal1 $y $x $ring 0.6
    }
}

# PORTS
set index 1
box values [um [expr {$ring_left + 0.5}]] [um [expr {$ring_bottom - 0.145}]] \
    [um [expr {$ring_left + 1.0}]] [um [expr {$ring_bottom + 0.145}]]
label VSS c metal1
port make $index
foreach net {INP INN REF OUT PT4 PT8 PT16 PT32 NT4 NT8 NT16 NT32} {
    incr index
    set x $outlet($net)
    box values [um [expr {$x - 0.13}]] [um $edge] [um [expr {$x + 0.13}]] [um [expr {$edge + 0.4}]]
    label $net c metal2
    port make $index
}

save fbnet
gds write fbnet.gds
quit -noprompt
