# Tap rail of the one-row blocks (comparator, digbuf, trimdrive): a strip of
# tap diffusion with its contacts, local interconnect and a 0.5 um metal1 rail
# across the block from ::left to ::right, centred on y. The block's script
# defines rect and the globals left and right before it sources this file.
proc tap_rail {y diffusion contact} {
    rect $diffusion [expr {$::left + 0.2}] [expr {$y - 0.25}] [expr {$::right - 0.2}] [expr {$y + 0.25}]
    rect $contact [expr {$::left + 0.4}] [expr {$y - 0.085}] [expr {$::right - 0.4}] [expr {$y + 0.085}]
    rect locali [expr {$::left + 0.3}] [expr {$y - 0.2}] [expr {$::right - 0.3}] [expr {$y + 0.2}]
    rect mcon [expr {$::left + 0.4}] [expr {$y - 0.085}] [expr {$::right - 0.4}] [expr {$y + 0.085}]
    rect metal1 $::left [expr {$y - 0.25}] $::right [expr {$y + 0.25}]
}
