# Coordinates sit on the 5 nm grid, finer than a lambda.
snap internal

# HELPERS
source [file join [file dirname [info script]] array_helpers.tcl]

proc pin {name layer x1 x2 span index} {
    band $layer $x1 $x2 $span
    label $name c $layer
    port make $index
}

# UNIT CELLS
# The pair unit is the op-amp's, so the replica sees the same geometry.
device gmref_pair sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 4 guard 0 topc 0 botc 1
rect metal1 -4.415 -5.255 4.415 -5.025

device gmref_load sky130_fd_pr__nfet_01v8 w 4 l 8 nf 1 guard 0 topc 1 botc 0
device gmref_segment sky130_fd_pr__res_high_po_0p69 l 55 guard 0

device gmref_tail sky130_fd_pr__pfet_01v8 w 4 l 1 nf 12 guard 0 topc 1 botc 0
rect metal1 -7.41 2.025 7.41 2.425

device gmref_diode sky130_fd_pr__pfet_01v8 w 4 l 1 nf 2 guard 0 topc 1 botc 0
rect metal1 -1.125 2.025 1.125 2.425

load gmref

# FLOORPLAN
# The load array runs along the bottom. Above it, from the left, sit the bias
# row, the replica pair and the divider.
set pitch 11.0
for {set i 0} {$i < 6} {incr i} {
    set column($i) [expr {$i * $pitch}]
}
set ychannel 25.3
set yrow1 [expr {$ychannel + 6.255}]
set yrow2 [expr {$ychannel - 6.255}]
set unitstrips {-4.58 -2.29 0 2.29 4.58}

set loadpitch 9.0
set loadleft -32.6
set loadright [expr {$loadleft + 10.8 + 17 * $loadpitch}]
set loadbottom -3.5
set loadtop 10.1
set yload2 0.0
set yload1 6.6

# REPLICA PAIR
# The op-amp's array with its nets renamed: row 1 is A B B A, row 2 mirrored is
# B A A B. Each row carries CS next to the gates and both drains above it, NB
# outer in row 1 and inner in row 2.
set xnb [expr {$column(0) - 5.35}]
set xna [expr {$column(5) + 5.35}]
set pairleft [expr {$column(0) - 5.925}]
set pairright [expr {$column(5) + 5.925}]
set pairbottom [expr {$yrow2 - 6.38}]
set pairtop [expr {$yrow1 + 6.38}]
# REF takes the lower gate bus, so that it leaves towards the divider without
# crossing REFX.
set bus(REF) [expr {$ychannel - 0.55}]
set bus(REFX) [expr {$ychannel + 0.55}]

foreach {y orient units inner outer} [list \
        $yrow1 0 {dummy A B B A dummy} NA NB \
        $yrow2 v {dummy B A A B dummy} NB NA] {
    set sign [expr {$orient eq "v" ? -1 : 1}]
    set bus(CS) [list [expr {$y - $sign * 4.4}] [expr {$y - $sign * 2.8}]]
    set bus($inner) [list [expr {$y - $sign * 0.9}] [expr {$y + $sign * 0.3}]]
    set bus($outer) [list [expr {$y + $sign * 2.6}] [expr {$y + $sign * 3.8}]]
    set cs($orient) $bus(CS)
    band metal2 [expr {$pairleft - 0.3}] [expr {$pairright + 0.3}] $bus(CS)
    strap $pairleft $bus(CS)
    strap $pairright $bus(CS)
    band metal2 [expr {$xnb - 0.3}] [expr {$column(5) + 4.7}] $bus(NB)
    via via2 $xnb [centre $bus(NB)]
    band metal2 [expr {$column(0) - 4.7}] [expr {$xna + 0.3}] $bus(NA)
    via via2 $xna [centre $bus(NA)]

    for {set i 0} {$i < 6} {incr i} {
        set x $column($i)
        set unit [lindex $units $i]
        place gmref_pair $x $y $orient
        foreach offset $unitstrips k {0 1 2 3 4} {
            set net [expr {$unit eq "dummy" || $k % 2 == 0 ? "CS" : ($unit eq "A" ? "NA" : "NB")}]
            strap [expr {$x + $offset}] $bus($net)
        }
        if {$unit eq "dummy"} {
            rect metal1 [expr {$x - 4.695}] [expr {$y - $sign * 5.255}] [expr {$x + 4.695}] [expr {$y - $sign * 4.72}]
            continue
        }
        # Row 1 drops its gate stubs left of centre and row 2 right of centre,
        # so that the longer stubs never meet.
        set xstub [expr {$x - $sign * 2.5}]
        set ytarget $bus([expr {$unit eq "A" ? "REF" : "REFX"}])
        rect metal1 [expr {$xstub - 0.16}] [expr {$y - $sign * 5.1}] [expr {$xstub + 0.16}] [expr {$ytarget - $sign * 0.16}]
        via via1 $xstub $ytarget
    }
}

ring n $pairleft $pairbottom $pairright $pairtop
rect nwell [expr {$pairleft - 0.5}] [expr {$pairbottom - 0.5}] [expr {$pairright + 0.5}] [expr {$pairtop + 0.5}]

# BIAS ROW
# XPD and XMT share a VDD well left of the pair. Both carry VDD on the upper
# bus. XMT's lower bus lies level with the CS bus of pair row 1 and runs into it.
set ybias [expr {[centre $cs(0)] + 1.35}]
set biasright [expr {$pairleft - 2.5}]
set xmt [expr {$biasright - 9.085}]
set xpd [expr {$xmt - 11.32}]
set biasleft [expr {$xpd - 2.635}]
set biasbottom [expr {$ybias - 3.0}]
set biastop [expr {$ybias + 3.225}]
set upper [list [expr {$ybias + 0.35}] [expr {$ybias + 1.65}]]
set lower [list [expr {$ybias - 2.0}] [expr {$ybias - 0.7}]]
set vbp [list [expr {$ybias + 1.95}] [expr {$ybias + 2.5}]]
set ygate [expr {$ybias + 2.225}]
place gmref_diode $xpd $ybias
place gmref_tail $xmt $ybias
band metal2 [expr {$biasleft - 0.3}] [expr {$biasright + 0.3}] $upper
strap $biasleft $upper
strap $biasright $upper
band metal2 [expr {$xmt - 8.0}] [expr {$pairleft - 0.3}] $lower
band metal2 [expr {$biasleft - 0.3}] [expr {$xmt + 7.6}] $vbp
fingers $xmt 12 1.29 $upper $lower $ygate
ring n $biasleft $biasbottom $biasright $biastop
rect nwell [expr {$biasleft - 0.5}] [expr {$biasbottom - 0.5}] [expr {$biasright + 0.5}] [expr {$biastop + 0.5}]

# XPD's drain strip joins its gate strap, and VBT leaves it on metal3.
fingers $xpd 2 1.29 $upper [list [expr {$ybias - 1.8}] [expr {$ybias - 0.9}]]
rect metal1 [expr {$xpd - 0.115}] [expr {$ybias + 1.7}] [expr {$xpd + 0.115}] [expr {$ybias + 2.1}]
via via2 $xpd [expr {$ybias - 1.35}]

# LOAD ARRAY
# Two rows of 4/8 units, gates facing a shared channel. The lower row is
# A B A B A B D O O D B A B A B A (A: XLA, B: XLB, D: XND, O: XNO) and the upper
# row the same with its second O a dummy. XLA, XLB and XND share the centre of
# the array, and the three XNO units lie 1.5 um left of it and 1.1 um below.
set order {A B A B A B D O O D B A B A B A}
set rows [list $yload2 0 $order $yload1 v [lreplace $order 8 8 dummy]]
set gate(A) NA
set gate(B) NA
set gate(D) NB
set gate(O) NB
set drain(B) NB
set drain(D) NB
set drain(O) VBT
set drain(dummy) VSS
set channel(NA) [track 2.8]
set channel(NB) [track 3.8]
set source_x -4.145
set drain_x 4.145

foreach {y orient units} $rows {
    set sign [expr {$orient eq "v" ? -1 : 1}]
    foreach {net offset} {VSS -1.6 NB -0.4 VBT 0.8} {
        set load($net) [track [expr {$y + $sign * $offset}]]
        band metal2 [expr {$loadleft - 0.3}] [expr {$loadright + 0.3}] $load($net)
    }
    set ystub [expr {$y + $sign * 2.1}]
    strap $loadleft $load(VSS)
    strap $loadright $load(VSS)
    set vbt($orient) [centre $load(VBT)]

    for {set p 0} {$p < 18} {incr p} {
        set x [expr {$loadleft + 5.4 + $p * $loadpitch}]
        set unit [expr {$p == 0 || $p == 17 ? "dummy" : [lindex $units [expr {$p - 1}]]}]
        place gmref_load $x $y $orient
        via via1 [expr {$x + $source_x}] [centre $load(VSS)]
        if {$unit in {A D dummy}} {
            # diodes and dummies: drain strip to the gate contact
            rect metal1 [expr {$x + 3.9}] [expr {$y + $sign * 1.75}] [expr {$x + 4.26}] [expr {$y + $sign * 2.235}]
        }
        if {$unit ne "A"} {
            via via1 [expr {$x + $drain_x}] [centre $load($drain($unit))]
        }
        if {$unit ne "dummy"} {
            set xstub [expr {$x + $sign * 2.0}]
            set ytarget [centre $channel($gate($unit))]
            rect metal1 [expr {$xstub - 0.15}] $ystub [expr {$xstub + 0.15}] [expr {$ytarget + $sign * 0.16}]
            via via1 $xstub $ytarget
        }
    }
}
band metal2 [expr {$loadleft + 1.0}] [expr {$loadright - 1.0}] $channel(NA)
band metal2 [expr {$loadleft + 1.0}] [expr {$loadright - 1.0}] $channel(NB)
ring p $loadleft $loadbottom $loadright $loadtop

# DRAINS DOWN TO THE LOAD
rect metal3 [expr {$xnb - 0.2}] [expr {$yrow1 + 3.2}] [expr {$xnb + 0.2}] [centre $channel(NB)]
via via2 $xnb [centre $channel(NB)]
rect metal3 [expr {$xna - 0.2}] [expr {$yrow1 - 0.3}] [expr {$xna + 0.2}] [centre $channel(NA)]
via via2 $xna [centre $channel(NA)]

# VBT joins the output rows to XPD and leaves at the bottom edge.
set yedge [expr {$loadbottom - 1.0}]
rect metal3 [expr {$xpd - 0.2}] $yedge [expr {$xpd + 0.2}] [expr {$ybias - 1.35}]
via via2 $xpd $vbt(0)
via via2 $xpd $vbt(v)

# DIVIDER
# Bars lie horizontal, XRX1 at the bottom above a dummy, XRX34 at the top
# under the other dummy. Neighbours join at alternate ends.
set segpitch 1.17
set segments 34
set divright $loadright
set xdiv [expr {$divright - 30.98}]
set divleft [expr {$xdiv - 30.98}]
set divbottom [expr {$loadtop + 2.0}]
set ybar0 [expr {$divbottom + 1.835}]
set divtop [expr {$ybar0 + ($segments + 1) * $segpitch + 1.835}]
set headin 27.445
set headout 29.55
set head 28.5
for {set k 0} {$k <= $segments + 1} {incr k} {
    set ybar($k) [expr {$ybar0 + $k * $segpitch}]
    place gmref_segment $xdiv $ybar($k) 90
}
for {set k 1} {$k < $segments} {incr k} {
    set side [expr {$k % 2 ? -1 : 1}]
    rect metal1 [expr {$xdiv + $side * $headin}] [expr {$ybar($k) - 0.295}] \
        [expr {$xdiv + $side * $headout}] [expr {$ybar([expr {$k + 1}]) + 0.295}]
}

# Both dummies and the foot of XRX34 go to the ring beside them.
set ends [list 0 -1 0 1 [expr {$segments + 1}] -1 [expr {$segments + 1}] 1 $segments 1]
foreach {k side} $ends {
    rect metal1 [expr {$xdiv + $side * $headin}] [expr {$ybar($k) - 0.295}] \
        [expr {$xdiv + $side * 30.98}] [expr {$ybar($k) + 0.295}]
}
ring p $divleft $divbottom $divright $divtop
rect metal1 [expr {$divright - 0.115}] $loadtop [expr {$divright + 0.115}] $divbottom

# REF AND REFX
# REF crosses over the lower dummy to the far end of XRX1 and on to the edge.
# REFX takes the joint of XRX1 and XRX2 at the near end.
set xref [expr {$pairright + 2.0}]
set xrefx [expr {$pairright + 3.0}]
rect metal2 [expr {$column(1) - 3.0}] [expr {$bus(REF) - 0.3}] [expr {$xref + 0.15}] [expr {$bus(REF) + 0.3}]
rect metal2 [expr {$column(1) - 3.0}] [expr {$bus(REFX) - 0.3}] [expr {$xrefx + 0.15}] [expr {$bus(REFX) + 0.3}]
rect metal2 [expr {$xref - 0.15}] [expr {$ybar(0) - 0.15}] [expr {$xref + 0.15}] $bus(REF)
rect metal2 [expr {$xrefx - 0.15}] [expr {$ybar(2) - 0.15}] [expr {$xrefx + 0.15}] $bus(REFX)
rect metal2 $xref [expr {$ybar(0) - 0.15}] [expr {$divright + 0.3}] [expr {$ybar(0) + 0.15}]
rect metal2 [expr {$xdiv + $head - 0.15}] [expr {$ybar(0) - 0.15}] [expr {$xdiv + $head + 0.15}] $ybar(1)
via via1 [expr {$xdiv + $head}] $ybar(1)
rect metal2 $xrefx [expr {$ybar(2) - 0.15}] [expr {$xdiv - $head}] [expr {$ybar(2) + 0.15}]
via via1 [expr {$xdiv - $head}] $ybar(2)

# PORTS
pin VDD metal2 [expr {$biasleft - 0.3}] [expr {$biasleft + 0.7}] $upper 1
pin VSS metal2 [expr {$loadleft - 0.3}] [expr {$loadleft + 0.7}] $load(VSS) 2
pin VBP metal2 [expr {$biasleft - 0.3}] [expr {$biasleft + 0.7}] $vbp 3
pin REF metal2 [expr {$divright - 0.7}] [expr {$divright + 0.3}] [track $ybar(0) 0.15] 4
pin VBT metal3 [expr {$xpd - 0.2}] [expr {$xpd + 0.2}] [list $yedge [expr {$yedge + 0.6}]] 5

gds write gmref
quit -noprompt
