# Folded pseudo-resistor test cell with a met2 crossing

proc primcell::draw::prim_pseudo_fold {} {
    set stack [ladder::pseudo_res -pairs 6 -rows 3 -w 0.6 -l 3.005 -clearance 0.5]
    lassign [dict get $stack bbox] x1 y1 x2 y2

    # Run b on met2 from its pad down across every row and out of the ring
    # A merge with any node of the stack shows up as a short in LVS.
    lassign [kit::firstOf $stack b] layer bx1 by1 bx2 by2
    set xc [expr {($bx1 + $bx2) / 2.0}]
    kit::paintBox metal2 [expr {$xc - 0.15}] [expr {$y1 - 1.0}] [expr {$xc + 0.15}] $by2

    # Label the terminals, b at the far end of the crossing
    kit::pin a [kit::firstOf $stack a]
    kit::pin b [list met2 [expr {$xc - 0.15}] [expr {$y1 - 1.0}] [expr {$xc + 0.15}] [expr {$y1 - 0.7}]]
    kit::pin mid [kit::firstOf $stack mid]

    return [dict create stack $stack]
}
