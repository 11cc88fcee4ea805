# Minimum MiM capacitor array test cell

proc primcell::draw::prim_cap_min {} {
    set array [ladder::cap_array -units {a 1} -w 2]

    # Label the terminals
    kit::pin top [kit::firstOf $array top]
    kit::pin a [kit::firstOf $array bottom.a]

    return [dict create array $array]
}
