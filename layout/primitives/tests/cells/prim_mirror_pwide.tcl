# PMOS mirror test cell with odd pair counts, a diode and a shared ring

proc primcell::draw::prim_mirror_pwide {} {
    set mirror [ladder::mirror -type pfet -w 1.005 -l 0.505 -devices {ref 2 tail 6 c 10} -dummies 2]
    lassign [dict get $mirror bbox] x1 y1 x2 y2

    # Place a pair 0.3 um above the mirror in the same ring
    set pair [ladder::cc_pair -type pfet -w 0.6 -l 0.5 -fingers 4 -origin [list $x1 [expr {$y2 + 0.3}]]]

    # Strap drain.ref to the gate just past the row end
    set ys {}
    foreach terminal {drain.ref gate} {
        lassign [kit::firstOf $mirror $terminal] layer tx1 ty1 tx2 ty2
        kit::paintBox metal2 $tx2 $ty1 [expr {$x2 + 0.43}] $ty2
        set yc [expr {($ty1 + $ty2) / 2.0}]
        kit::paintBox via1 [expr {$x2 + 0.14}] [expr {$yc - 0.13}] [expr {$x2 + 0.40}] [expr {$yc + 0.13}]
        lappend ys $yc
    }
    kit::paintBox metal1 [expr {$x2 + 0.14}] [expr {[lindex $ys 1] - 0.16}] \
        [expr {$x2 + 0.40}] [expr {[lindex $ys 0] + 0.16}]

    set box [ladder::Union [list [dict get $mirror bbox] [dict get $pair bbox]]]
    set ring [ladder::guard_ring -type ntap -box $box -width 0.5 -clearance 0.8]

    # Label the terminals
    kit::pins $mirror {gate g source s drain.tail d_tail drain.c d_c}
    kit::pins $pair {gate.a pair_ga gate.b pair_gb source pair_s drain.a pair_da drain.b pair_db}
    kit::pin vdd [kit::firstOf $ring ring]

    return [dict create mirror $mirror pair $pair ring $ring]
}
