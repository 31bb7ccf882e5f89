# Helpers of the blocks drawn as arrays of finger devices on metal buses
# (opamp, gmref). Each block's script sets the grid and sources this file.

proc um {value} {
    return [format %.3fum $value]
}

# Rectangle between two corners, in either order
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Via centred on x y, at least one cut, with pads on both metals
proc via {type x y {width 0} {height 0}} {
    lassign [dict get {
        via1 {metal1 metal2 0.26 0.03 0.03}
        via2 {metal2 metal3 0.28 0.045 0.025}
        via3 {metal3 metal4 0.32 0.03 0.03}
    } $type] lower upper size lowpad uppad
    set width [expr {max($width, $size)}]
    set height [expr {max($height, $size)}]
    set x1 [expr {$x - $width / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    rect $lower [expr {$x1 - $lowpad}] [expr {$y1 - $lowpad}] [expr {$x2 + $lowpad}] [expr {$y2 + $lowpad}]
    rect $upper [expr {$x1 - $uppad}] [expr {$y1 - $uppad}] [expr {$x2 + $uppad}] [expr {$y2 + $uppad}]
    rect $type $x1 $y1 $x2 $y2
}

# Metal1 up to metal3 on one spot
proc stack {x y {width 0} {height 0}} {
    via via1 $x $y $width $height
    via via2 $x $y $width $height
}

# Horizontal bar across the span {y1 y2}
proc band {layer x1 x2 span} {
    rect $layer $x1 [lindex $span 0] $x2 [lindex $span 1]
}

proc centre {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

proc track {y {half 0.25}} {
    return [list [expr {$y - $half}] [expr {$y + $half}]]
}

# Via1 from a device strip to the metal2 bus across the span {y1 y2}
proc strap {x span} {
    lassign $span y1 y2
    via via1 $x [centre $span] 0.26 [expr {abs($y2 - $y1) - 0.2}]
}

# Even strips of a finger device to one bus, odd strips to the other, and a
# via1 on the gate strap between every two strips
proc fingers {x count pitch even odd {ygate ""}} {
    for {set k 0} {$k <= $count} {incr k} {
        set xstrip [expr {$x + ($k - $count / 2.0) * $pitch}]
        strap $xstrip [expr {$k % 2 ? $odd : $even}]
        if {$k < $count && $ygate ne ""} {
            via via1 [expr {$xstrip + $pitch / 2.0}] $ygate
        }
    }
}

proc device {cell type args} {
    load $cell
    box values 0 0 0 0
    set params [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    sky130::${type}_draw $params
}

proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Tap ring through the centre lines x1 x2 y1 y2, with metal1 all round
proc ring {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    # The top and bottom contact rows stop short of the corners, where they
    # would crowd the side rows, and plain metal1 closes the ring.
    set width [expr {$x2 - $x1}]
    set short [expr {100.0 * ($width - 1.0) / ($width - 0.17)}]
    set params [dict merge $sky130::ruleset $kind \
        [list viagb $short viagt $short viagl 100 viagr 100]]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values [um $x] [um $y] [um $x] [um $y]
    sky130::guard_ring $width [expr {$y2 - $y1}] $params
    foreach y [list $y1 $y2] {
        rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
    }
}
