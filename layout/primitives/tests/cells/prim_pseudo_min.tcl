# Minimum pseudo-resistor test cell

proc primcell::draw::prim_pseudo_min {} {
    set stack [ladder::pseudo_res -pairs 1 -w 0.42 -l 0.35 -ring_width 0.29 -clearance 0.3]

    # Label the terminals
    kit::pins $stack {a a b b mid mid}

    return [dict create stack $stack]
}
