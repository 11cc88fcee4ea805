# Minimum NMOS common-centroid pair test cell

proc primcell::draw::prim_pair_nmin {} {
    set pair [ladder::cc_pair -type nfet -w 0.42 -l 0.35 -fingers 4 -dummies 0]
    set ring [ladder::guard_ring -type ptap -box [dict get $pair bbox] -width 0.29 -clearance 0.3]

    # Label the terminals
    kit::pins $pair {gate.a ga gate.b gb source s drain.a da drain.b db}
    kit::pin vss [kit::firstOf $ring ring]

    return [dict create pair $pair ring $ring]
}
