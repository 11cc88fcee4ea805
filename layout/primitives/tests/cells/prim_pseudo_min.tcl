# Minimum pseudo-resistor test cell

source [file join [file dirname [file normalize [info script]]] cell.tcl]

primcell::build prim_pseudo_min {
    set stack [ladder::pseudo_res -pairs 1 -w 0.42 -l 0.35 -ring_width 0.29 -clearance 0.3]

    # Label the terminals
    primcell::pins $stack {a a b b mid mid}
}
