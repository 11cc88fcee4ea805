# Minimum NMOS mirror test cell

proc primcell::draw::prim_mirror_nmin {} {
    set mirror [ladder::mirror -type nfet -w 0.42 -l 0.35 -devices {a 2} -dummies 0]

    # Place a second mirror at the side spacing in the same ring
    set x [expr {[lindex [dict get $mirror bbox] 2] + 0.08}]
    set neighbour [ladder::mirror -type nfet -w 0.42 -l 0.35 -devices {b 2} -dummies 0 -origin [list $x 0]]

    set box [ladder::Union [list [dict get $mirror bbox] [dict get $neighbour bbox]]]
    set ring [ladder::guard_ring -type ptap -box $box -width 0.29 -clearance 0.3]

    # Label the terminals
    kit::pins $mirror {gate g source s drain.a d}
    kit::pins $neighbour {gate g2 source s2 drain.b d2}
    kit::pin vss [kit::firstOf $ring ring]

    return [dict create mirror $mirror neighbour $neighbour ring $ring]
}
