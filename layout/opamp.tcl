# Coordinates sit on the 5 nm grid, finer than a lambda.
snap internal

# HELPERS
source [file join [file dirname [info script]] array_helpers.tcl]

proc pin {name layer x1 x2 span} {
    band $layer $x1 $x2 $span
    label $name c $layer
    port make
}

# UNIT CELLS
# Every unit joins its gate contacts with one metal1 strap, tall enough for a via1.
device opamp_pair sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 4 guard 0 topc 0 botc 1
rect metal1 -4.415 -5.255 4.415 -5.025

device opamp_load sky130_fd_pr__nfet_01v8 w 8 l 2 nf 4 guard 0 topc 1 botc 0
rect metal1 -4.415 4.005 4.415 4.405

device opamp_rload sky130_fd_pr__res_high_po_2p85 l 101.5 guard 0

device opamp_mbd sky130_fd_pr__pfet_01v8 w 4 l 1 nf 5 guard 0 topc 0 botc 1
rect metal1 -3.06 -2.455 3.06 -2.025

device opamp_mt sky130_fd_pr__pfet_01v8 w 4 l 1 nf 12 guard 0 topc 1 botc 0
rect metal1 -7.41 2.025 7.41 2.425

device opamp_p2 sky130_fd_pr__pfet_01v8 w 4 l 1 nf 25 guard 0 topc 1 botc 0
rect metal1 -15.96 2.025 15.96 2.425

device opamp_n2 sky130_fd_pr__nfet_01v8 w 8 l 0.5 nf 4 guard 0 topc 1 botc 0
rect metal1 -2.995 5.005 2.995 5.405

device opamp_rbf sky130_fd_pr__res_high_po_0p69 l 38.7 guard 0
device opamp_rz sky130_fd_pr__res_high_po_1p41 l 17.65 guard 0
device opamp_cc sky130_fd_pr__cap_mim_m3_1 w 34.5 l 34.5

load opamp

# FLOORPLAN
# Six columns share the pair and the load rows: a dummy, A B B A, a dummy.
set pitch 11.0
set middle [expr {2.5 * $pitch}]
for {set i 0} {$i < 6} {incr i} {
    set column($i) [expr {$i * $pitch}]
}
set yload 15.2
set ychannel [expr {$yload + 20.5}]
set yrow1 [expr {$ychannel + 6.255}]
set yrow2 [expr {$ychannel - 6.255}]
set unitstrips {-4.58 -2.29 0 2.29 4.58}

# INPUT PAIR
# Row 1 is A B B A, row 2 mirrored is B A A B. Each row carries TAIL next to
# the gates and both drains above it, D1 outer in row 1 and inner in row 2.
set xd1 [expr {$column(0) - 5.35}]
set xd2 [expr {$column(5) + 5.35}]
set pairleft [expr {$column(0) - 5.925}]
set pairright [expr {$column(5) + 5.925}]
set pairbottom [expr {$yrow2 - 6.38}]
set pairtop [expr {$yrow1 + 6.38}]
set bus(INP) [expr {$ychannel + 0.55}]
set bus(INM) [expr {$ychannel - 0.55}]

foreach {y orient units inner outer} [list \
        $yrow1 0 {dummy A B B A dummy} D2 D1 \
        $yrow2 v {dummy B A A B dummy} D1 D2] {
    set sign [expr {$orient eq "v" ? -1 : 1}]
    set bus(TAIL) [list [expr {$y - $sign * 4.4}] [expr {$y - $sign * 2.8}]]
    set bus($inner) [list [expr {$y - $sign * 0.9}] [expr {$y + $sign * 0.3}]]
    set bus($outer) [list [expr {$y + $sign * 2.6}] [expr {$y + $sign * 3.8}]]
    band metal2 [expr {$pairleft - 0.3}] [expr {$pairright + 0.3}] $bus(TAIL)
    strap $pairleft $bus(TAIL)
    strap $pairright $bus(TAIL)
    band metal2 [expr {$xd1 - 0.3}] [expr {$column(5) + 4.7}] $bus(D1)
    via via2 $xd1 [centre $bus(D1)]
    band metal2 [expr {$column(0) - 4.7}] [expr {$xd2 + 0.3}] $bus(D2)
    via via2 $xd2 [centre $bus(D2)]

    for {set i 0} {$i < 6} {incr i} {
        set x $column($i)
        set unit [lindex $units $i]
        place opamp_pair $x $y $orient
        foreach offset $unitstrips k {0 1 2 3 4} {
            set net [expr {$unit eq "dummy" || $k % 2 == 0 ? "TAIL" : ($unit eq "A" ? "D2" : "D1")}]
            strap [expr {$x + $offset}] $bus($net)
        }
        if {$unit eq "dummy"} {
            rect metal1 [expr {$x - 4.695}] [expr {$y - $sign * 5.255}] [expr {$x + 4.695}] [expr {$y - $sign * 4.72}]
            continue
        }
        # Row 1 drops its gate stubs left of centre and row 2 right of centre,
        # so that the longer stubs never meet.
        set xstub [expr {$x - $sign * 2.5}]
        set ytarget $bus([expr {$unit eq "A" ? "INP" : "INM"}])
        rect metal1 [expr {$xstub - 0.16}] [expr {$y - $sign * 5.1}] [expr {$xstub + 0.16}] [expr {$ytarget - $sign * 0.16}]
        via via1 $xstub $ytarget
    }
}

foreach net {INP INM} {
    rect metal2 [expr {$column(1) - 3.0}] [expr {$bus($net) - 0.3}] [expr {$column(4) + 3.0}] [expr {$bus($net) + 0.3}]
    pin $net metal2 [expr {$column(1) - 3.0}] [expr {$column(1) - 2.0}] [list [expr {$bus($net) - 0.3}] [expr {$bus($net) + 0.3}]]
}

ring n $pairleft $pairbottom $pairright $pairtop
rect nwell [expr {$pairleft - 0.5}] [expr {$pairbottom - 0.5}] [expr {$pairright + 0.5}] [expr {$pairtop + 0.5}]

# LOAD ROW
# Dummy, XML1, XML3, XML4, XML2, dummy: the D1 side (A) and the D2 side (B)
# share a centroid. Every gate lands on the D1 bus over the gate straps.
set loadleft [expr {$middle - 35.2}]
set loadright [expr {$middle + 35.2}]
set loadbottom [expr {$yload - 9.9}]
set loadtop [expr {$yload + 5.4}]
set xs1 [expr {$middle - 33.2}]
set xs2 [expr {$middle - 32.2}]
foreach {net low high} {D1 2.95 4.45 D2 0.85 2.15 S1 -1.45 -0.15 S2 -3.75 -2.45} {
    set load($net) [list [expr {$yload + $low}] [expr {$yload + $high}]]
    set load($net,y) [expr {$yload + ($low + $high) / 2.0}]
}
band metal2 [expr {$xd1 - 0.3}] [expr {$column(4) + 4.7}] $load(D1)
band metal2 [expr {$xs1 - 0.3}] [expr {$column(4) + 4.7}] $load(S1)
band metal2 [expr {$xs2 - 0.3}] [expr {$column(4) + 4.7}] $load(S2)

set units {dummy A B B A dummy}
for {set i 0} {$i < 6} {incr i} {
    set x $column($i)
    set unit [lindex $units $i]
    place opamp_load $x $yload
    if {$unit eq "dummy"} {
        rect metal1 [expr {$x - 4.695}] [expr {$yload + 3.745}] [expr {$x + 4.695}] [expr {$yload + 4.405}]
        continue
    }
    foreach offset $unitstrips k {0 1 2 3 4} {
        if {$k % 2 == 0} {
            set net [expr {$unit eq "A" ? "S1" : "S2"}]
        } else {
            set net [expr {$unit eq "A" ? "D1" : "D2"}]
        }
        # The D1 vias stop short of the strip ends under the gate strap.
        set span $load($net)
        if {$net eq "D1"} {
            set span [list [lindex $span 0] [expr {$yload + 3.745}]]
        }
        strap [expr {$x + $offset}] $span
    }
    foreach offset {-3.435 -1.145 1.145 3.435} {
        via via1 [expr {$x + $offset}] [expr {$yload + 4.205}]
    }
}

# Dummies to the ring
rect metal1 $loadleft [expr {$yload - 1.0}] [expr {$column(0) - 4.465}] $yload
rect metal1 [expr {$column(5) + 4.465}] [expr {$yload - 1.0}] $loadright $yload

ring p $loadleft $loadbottom $loadright $loadtop

# DEGENERATION
# XRL1 over XRL2 under the load row and XMN2, one cell in one orientation, S
# ends on the left. Their ring shares its top side with the rings above.
set xrl [expr {$xs1 + 52.24}]
set xrv [expr {$xrl + 51.75}]
set yrl1 [expr {$loadbottom - 2.5}]
set yrl2 [expr {$yrl1 - 4.2}]
place opamp_rload $xrl $yrl1 90
place opamp_rload $xrl $yrl2 90
foreach {net x yres} [list S1 $xs1 $yrl1 S2 $xs2 $yrl2] {
    rect metal3 [expr {$x - 0.2}] $yres [expr {$x + 0.2}] $load($net,y)
    via via2 $x $load($net,y)
    stack $x $yres 0.26 1.0
    via via1 $xrv $yres 1.2 1.2
}
ring p $loadleft [expr {$yrl2 - 2.5}] [expr {$xrl + 54.24}] $loadbottom

# DRAINS BETWEEN ROWS
rect metal3 [expr {$xd1 - 0.2}] [expr {$yrow1 + 3.2}] [expr {$xd1 + 0.2}] $load(D1,y)
via via2 $xd1 $load(D1,y)
rect metal3 [expr {$xd2 - 0.2}] [expr {$yrow1 - 0.3}] [expr {$xd2 + 0.2}] $load(D2,y)
via via2 $xd2 $load(D2,y)
pin D1 metal2 [expr {$xd1 - 0.3}] [expr {$xd1 + 0.7}] $load(D1)

# SECOND STAGE
# XMN2 sits level with the load row, so D2 runs straight from the load row
# over its gate strap to Rz.
set xn2 68.8
set yn2 [expr {$yload - 3.7}]
set n2left [expr {$xn2 - 4.3}]
set n2right [expr {$xn2 + 4.3}]
set n2top [expr {$yn2 + 6.2}]
set out(n2) [list [expr {$yn2 + 0.5}] [expr {$yn2 + 3.5}]]
set vss(n2) [list [expr {$yn2 - 4.7}] [expr {$yn2 - 1.5}]]
# The fingers are 8 um, so the device sits 1 um high to keep its gate contact
# under the D2 strap.
place opamp_n2 $xn2 [expr {$yn2 + 1.0}]
band metal2 [expr {$xn2 - 3.4}] [expr {$xn2 + 3.4}] $out(n2)
band metal2 [expr {$n2left - 0.3}] [expr {$xrv + 0.6}] $vss(n2)
strap $n2left $vss(n2)
strap $n2right $vss(n2)
fingers $xn2 4 0.79 $vss(n2) $out(n2) [expr {$yn2 + 5.205}]
ring p $n2left $loadbottom $n2right $n2top

# COMPENSATION
set xrz 85.4
set xcc 82.68
set ycc 36.45
place opamp_rz $xrz $load(D2,y) 90
place opamp_cc $xcc $ycc
band metal2 [expr {$column(1) - 4.7}] [expr {$xrz - 9.3}] $load(D2)
via via1 [expr {$xrz - 9.82}] $load(D2,y) 0.26 0.8
pin D2 metal2 [expr {$xrz - 10.6}] [expr {$xrz - 9.3}] $load(D2)
# CZ climbs to the MIM top plate in metal4. Its via3 stays below the bottom
# plate, which is OUT.
stack [expr {$xrz + 9.82}] $load(D2,y) 0.26 0.8
via via3 [expr {$xrz + 9.82}] $load(D2,y) 0.8 0.8
rect metal4 [expr {$xrz + 9.32}] $load(D2,y) [expr {$xrz + 10.32}] [expr {$ycc - 16.5}]

# BIAS ROW
# XMBD and XMT share a VDD well. Both carry VDD on the upper bus, XMT drives
# TAIL from the lower bus, and the diode's gate strap sits under its drain bus.
set ymt 53.65
set xbd 14.245
set biasleft 9.675
set biasright 36.585
set biasbottom 50.65
set biastop 56.875
set upper [list [expr {$ymt + 0.35}] [expr {$ymt + 1.65}]]
set lower [list [expr {$ymt - 2.0}] [expr {$ymt - 0.7}]]
set vbp(mt) [list [expr {$ymt + 1.95}] [expr {$ymt + 2.5}]]
set ibias [list [expr {$ymt - 2.7}] [expr {$ymt - 0.7}]]
set xvbp 63.0
place opamp_mbd $xbd $ymt
place opamp_mt $middle $ymt
band metal2 [expr {$biasleft - 0.3}] [expr {$biasright + 0.3}] $upper
strap $biasleft $upper
strap $biasright $upper
band metal2 [expr {$xbd - 3.5}] [expr {$xbd + 3.5}] $ibias
band metal2 [expr {$middle - 8.0}] [expr {$middle + 8.0}] $lower
band metal2 [expr {$middle - 7.6}] [expr {$xvbp + 0.3}] $vbp(mt)
pin IBIAS metal2 [expr {$xbd - 3.5}] [expr {$xbd - 2.5}] $ibias
pin VBP metal2 [expr {$xvbp - 1.0}] [expr {$xvbp + 0.3}] $vbp(mt)
fingers $xbd 5 1.29 $upper [list [expr {$ymt - 1.8}] [lindex $lower 1]] [expr {$ymt - 2.24}]
fingers $middle 12 1.29 $upper $lower [expr {$ymt + 2.225}]
ring n $biasleft $biasbottom $biasright $biastop
rect nwell [expr {$biasleft - 0.5}] [expr {$biasbottom - 0.5}] [expr {$biasright + 0.5}] [expr {$biastop + 0.5}]

# TAIL drops from XMT to the top of the pair ring on the axis of the array.
rect metal2 [expr {$middle - 0.5}] $pairtop [expr {$middle + 0.5}] [lindex $lower 1]
strap $middle [list [expr {$pairtop - 0.5}] [expr {$pairtop + 0.5}]]

# XRBF lies over the bias row, IBIAS end on the left.
set yrbf [expr {$biastop + 1.5}]
set xrbf 32.13
place opamp_rbf $xrbf $yrbf 90
set xib [expr {$xrbf - 20.35}]
stack $xib $yrbf 0.26 0.3
rect metal3 [expr {$xib - 0.2}] $yrbf [expr {$xib + 0.2}] [expr {$ymt - 1.7}]
via via2 $xib [expr {$ymt - 1.7}]
set xvb [expr {$xrbf + 20.35}]
via via1 $xvb $yrbf 0.26 0.3
rect metal2 [expr {$xvb - 0.3}] $yrbf [expr {$xvb + 0.3}] [lindex $vbp(mt) 0]

# OUTPUT DEVICE
# XMP2 is three rows of 25 fingers in one VDD well over the MIM. Each row has
# VDD above OUT and its gate strap on top.
set xp2 $xcc
set p2left [expr {$xp2 - 17.27}]
set p2right [expr {$xp2 + 17.27}]
set p2bottom 55.0
set p2top 73.325
set yp2rows {58.1 64.1 70.1}
foreach y $yp2rows {
    place opamp_p2 $xp2 $y
    set up [list [expr {$y + 0.35}] [expr {$y + 1.65}]]
    set down [list [expr {$y - 2.0}] [expr {$y - 0.7}]]
    band metal2 [expr {$p2left - 0.3}] [expr {$p2right + 0.3}] $up
    strap $p2left $up
    strap $p2right $up
    band metal2 [expr {$xp2 - 16.3}] [expr {$xp2 + 16.3}] $down
    rect metal2 [expr {$xvbp - 0.3}] [expr {$y + 1.95}] [expr {$xp2 + 15.9}] [expr {$y + 2.5}]
    via via2 $xvbp [expr {$y + 2.225}]
    fingers $xp2 25 1.29 $up $down [expr {$y + 2.225}]
    foreach offset {-11 0 11} {
        via via2 [expr {$xp2 + $offset}] [expr {$y - 1.35}] 1.1 0.8
    }
    foreach offset {-5.5 5.5} {
        via via2 [expr {$xp2 + $offset}] [expr {$y + 1.0}] 1.1 0.8
    }
}
rect metal3 [expr {$xvbp - 0.2}] [expr {[lindex $vbp(mt) 0] + 0.1}] [expr {$xvbp + 0.2}] [expr {[lindex $yp2rows end] + 2.3}]
via via2 $xvbp [expr {$ymt + 2.225}]
ring n $p2left $p2bottom $p2right $p2top
rect nwell [expr {$p2left - 0.5}] [expr {$p2bottom - 0.5}] [expr {$p2right + 0.5}] [expr {$p2top + 0.5}]

# OUT
# Metal3 straps join the XMP2 rows and XMN2 through the MIM bottom plate.
foreach offset {-11 0 11} {
    rect metal3 [expr {$xp2 + $offset - 0.8}] [expr {$ycc + 17.0}] [expr {$xp2 + $offset + 0.8}] [expr {[lindex $yp2rows end] - 0.7}]
}
rect metal3 [expr {$xn2 - 1.0}] [expr {$yn2 + 0.8}] [expr {$xn2 + 1.0}] [expr {$ycc - 17.0}]
via via2 $xn2 [expr {$yn2 + 2.0}] 1.5 2.2
pin OUT metal3 [expr {$xn2 - 1.0}] [expr {$xn2 + 1.0}] [list [expr {$yn2 + 3.6}] [expr {$yn2 + 4.6}]]

# VDD
# Two metal3 straps feed the XMP2 rows, with the pin on a bar over the top row.
set vddtop [list [expr {[lindex $yp2rows end] + 0.35}] [expr {[lindex $yp2rows end] + 1.65}]]
foreach offset {-5.5 5.5} {
    rect metal3 [expr {$xp2 + $offset - 0.6}] [expr {[lindex $yp2rows 0] + 0.35}] [expr {$xp2 + $offset + 0.6}] [lindex $vddtop 1]
}
band metal3 [expr {$xp2 - 16.3}] [expr {$xp2 + 16.3}] $vddtop
pin VDD metal3 [expr {$xp2 - 16.3}] [expr {$xp2 - 14.3}] $vddtop

# The bias row takes its VDD from the XMP2 ring over the filter resistor.
set yvdd 60.0
rect metal1 [expr {$biasleft - 0.115}] $biastop [expr {$biasleft + 0.6}] [expr {$yvdd + 1.5}]
rect metal1 [expr {$biasleft - 0.115}] $yvdd [expr {$p2left + 0.115}] [expr {$yvdd + 1.5}]

# VSS
# XMN2 and the degeneration ends share a metal2 strap to the pin.
rect metal2 [expr {$xrv - 0.6}] [expr {$yrl2 - 0.6}] [expr {$xrv + 0.6}] [lindex $vss(n2) 1]
pin VSS metal2 [expr {$n2right + 1.0}] [expr {$n2right + 3.0}] $vss(n2)

gds write opamp
quit -noprompt
