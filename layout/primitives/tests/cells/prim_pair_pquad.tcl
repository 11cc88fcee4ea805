# PMOS quad pair test cell

proc primcell::draw::prim_pair_pquad {} {
    set pair [ladder::cc_pair -type pfet -w 2.37 -l 0.745 -fingers 12 -pattern quad -dummies 2]
    set ring [ladder::guard_ring -type ntap -box [dict get $pair bbox]]

    # Label the terminals
    kit::pins $pair {gate.a ga gate.b gb source s drain.a da drain.b db}
    kit::pin vdd [kit::firstOf $ring ring]

    return [dict create pair $pair ring $ring]
}
