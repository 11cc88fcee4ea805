# MiM capacitor array test cells with odd names, pad units, dummies and a met3 frame

proc primcell::draw::prim_cap_rows {} {
    set array [ladder::cap_array -units {a 3 b 5 c 5} -w 4.005 -dummy_ring 1 -rows 3]
    lassign [dict get $array bbox] x1 y1 x2 y2

    # Frame the array with met3 at the keep-out distance
    set frame [list \
        [list [expr {$x1 - 1.5}] [expr {$y1 - 1.7}] [expr {$x1 - 1.2}] [expr {$y2 + 1.5}]] \
        [list [expr {$x2 + 1.2}] [expr {$y1 - 1.7}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]] \
        [list [expr {$x1 - 1.5}] [expr {$y1 - 1.7}] [expr {$x2 + 1.5}] [expr {$y1 - 1.2}]] \
        [list [expr {$x1 - 1.5}] [expr {$y2 + 1.2}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]]]
    foreach side $frame {
        kit::paintBox metal3 {*}$side
    }

    # Tie the frame to the top plate through the top pad
    lassign [kit::firstOf $array top] layer tx1 ty1 tx2 ty2
    set xc [expr {($tx1 + $tx2) / 2.0}]
    kit::paintBox metal2 [expr {$xc - 0.25}] [expr {$y1 - 1.7}] [expr {$xc + 0.25}] $ty2
    kit::paintBox via2 [expr {$xc - 0.1}] [expr {$y1 - 1.55}] [expr {$xc + 0.1}] [expr {$y1 - 1.35}]

    # Place a padded array without a dummy ring above the frame
    set y [expr {$y2 + 1.5 + 1.2}]
    set second [ladder::cap_array -units {d 2 e 3} -w 2.5 -rows 2 -origin [list $x1 $y]]

    # Label the terminals
    kit::pins $array {top top bottom.a a bottom.b b bottom.c c}
    kit::pins $second {top top2 bottom.d d bottom.e e}

    return [dict create array $array second $second]
}
