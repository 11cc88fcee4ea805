# Minimum MiM capacitor array test cell

source [file join [file dirname [file normalize [info script]]] cell.tcl]

primcell::build prim_cap_min {
    set array [ladder::cap_array -units {a 1} -w 2]

    # Label the terminals
    primcell::pin top [primcell::first $array top]
    primcell::pin a [primcell::first $array bottom.a]
}
