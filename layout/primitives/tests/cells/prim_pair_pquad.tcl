# PMOS quad pair test cell

source [file join [file dirname [file normalize [info script]]] cell.tcl]

primcell::build prim_pair_pquad {
    set pair [ladder::cc_pair -type pfet -w 2.37 -l 0.745 -fingers 12 -pattern quad -dummies 2]
    set ring [ladder::guard_ring -type ntap -box [dict get $pair bbox]]

    # Label the terminals
    primcell::pins $pair {gate.a ga gate.b gb source s drain.a da drain.b db}
    primcell::pin vdd [primcell::first $ring ring]
}
