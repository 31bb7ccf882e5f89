set unit_w 8
set unit_l 4
set pitch 5.6          ;# unit spacing along the row, um
set bus_width 0.4
set bus_pitch 0.8

# gate and drain of each unit, left to right, with a dummy at each end. The IA
# mirror (gate MA) and the IB mirror (gate MB) are mirrored about the row's centre.
set row {
    {VDD VDD}
    {MA MA} {MB D2} {MA D1} {MB MB}
    {MB MB} {MA D1} {MB D2} {MA MA}
    {VDD VDD}
}

# MATCHING UNIT
load compmirror_unit -silent
box 0 0 0 0
set device [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]
dict set device w $unit_w
dict set device l $unit_l
dict set device guard 0
dict set device botc 0
sky130::sky130_fd_pr__pfet_01v8_lvt_draw $device

# terminal vias: source on the left strip, drain on the right, gate on its top contact
proc via1_at {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}
set source_x -2.145
set drain_x 2.145
set gate_x 0
set gate_y 4.14
via1_at $source_x 0
via1_at $drain_x 0
via1_at $gate_x $gate_y
save compmirror_unit

# ROW
load compmirror -silent
set count [llength $row]
for {set k 0} {$k < $count} {incr k} {
    box [expr {$k * $pitch}]um 0 [expr {$k * $pitch}]um 0
    getcell compmirror_unit child 0 0
}

# WELL AND TAP RING
# The ring's top side is the VDD bus, so the sources and the well share one strap.
set left -3.4
set right [expr {($count - 1) * $pitch + 3.4}]
set ring_top 5.2
box ${left}um -5.2um ${right}um ${ring_top}um
sky130::nwell_draw
box [expr {$left + 0.4}]um [expr {$ring_top - 0.085}]um [expr {$right - 0.4}]um [expr {$ring_top + 0.085}]um
paint mcon

# BUSES
set buses {VDD MA MB D1 D2}
foreach net $buses {
    set bus_y($net) [expr {$ring_top + [lsearch $buses $net] * $bus_pitch}]
    set half [expr {$bus_width / 2}]
    box ${left}um [expr {$bus_y($net) - $half}]um ${right}um [expr {$bus_y($net) + $half}]um
    paint metal1
}

# STUBS
# Every terminal rises on metal2 from its via in the unit to its own bus.
proc stub {x y_from net} {
    global bus_y
    box [expr {$x - 0.13}]um ${y_from}um [expr {$x + 0.13}]um $bus_y($net)um
    paint metal2
    via1_at $x $bus_y($net)
}
for {set k 0} {$k < $count} {incr k} {
    set x [expr {$k * $pitch}]
    lassign [lindex $row $k] gate drain
    stub [expr {$x + $source_x}] 0 VDD
    stub [expr {$x + $drain_x}] 0 $drain
    stub [expr {$x + $gate_x}] $gate_y $gate
}

# PORTS
set index 1
foreach net $buses {
    box ${left}um [expr {$bus_y($net) - 0.1}]um [expr {$left + 0.4}]um [expr {$bus_y($net) + 0.1}]um
    label $net c metal1
    port make $index
    incr index
}

save compmirror
gds write compmirror.gds
quit -noprompt
