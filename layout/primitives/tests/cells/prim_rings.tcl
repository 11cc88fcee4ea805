# Guard ring neighbours test cell

namespace eval primcell::rings {
    # Bbox spacings from the primitive library guide
    variable ptapToNtap 0.005
    variable ptapToPtap 0.02
    variable ntapToNtap 1.27

    # Ring bbox beyond the device bbox at the default width and clearance
    # The p-tap ring grows by its psdm implant and the n-tap ring by its n-well.
    variable ringWidth 0.34
    variable clearance 0.4
    variable margin [dict create \
        nfet [expr {$clearance + $ringWidth + 0.125}] \
        pfet [expr {$clearance + $ringWidth + 0.18}]]
}

proc primcell::rings::ringed {type x y} {
    set device [ladder::mirror -type $type -w 0.42 -l 0.35 -devices {a 2} -origin [list $x $y]]
    set tap [dict get {nfet ptap pfet ntap} $type]
    set ring [ladder::guard_ring -type $tap -box [dict get $device bbox]]
    return [list $device $ring]
}

proc primcell::rings::edge {result index} {
    return [lindex [dict get $result bbox] $index]
}

# Stop if two bbox edges are not the planned gap apart
proc primcell::rings::checkGap {what low high gap} {
    if {abs($high - $low - $gap) > 0.001} {
        error "$what: bbox gap [expr {$high - $low}] um, planned $gap um"
    }
}

proc primcell::draw::prim_rings {} {
    namespace upvar ::primcell::rings ptapToNtap ptapToNtap ptapToPtap ptapToPtap ntapToNtap ntapToNtap \
        ringWidth ringWidth clearance clearance margin margin

    # Draw the first p-tap ring
    lassign [primcell::rings::ringed nfet 0 0] first firstRing
    set deviceWidth [expr {[primcell::rings::edge $first 2] - [primcell::rings::edge $first 0]}]

    # Share the right side of the first ring exactly
    set x [expr {[lindex [dict get $firstRing inner] 2] + $ringWidth + $clearance}]
    lassign [primcell::rings::ringed nfet $x 0] second secondRing

    # Place a p-tap ring at the p-tap spacing to the left
    set x [expr {[primcell::rings::edge $firstRing 0] - $ptapToPtap - [dict get $margin nfet] - $deviceWidth}]
    lassign [primcell::rings::ringed nfet $x 0] third thirdRing
    primcell::rings::checkGap "p-tap rings" [primcell::rings::edge $thirdRing 2] \
        [primcell::rings::edge $firstRing 0] $ptapToPtap

    # Place an n-tap ring above at the p-tap to n-tap spacing
    set y [expr {[primcell::rings::edge $firstRing 3] + $ptapToNtap + [dict get $margin pfet]}]
    lassign [primcell::rings::ringed pfet 0 $y] fourth fourthRing
    primcell::rings::checkGap "p-tap and n-tap rings" [primcell::rings::edge $firstRing 3] [primcell::rings::edge $fourthRing 1] $ptapToNtap

    # Place an n-tap ring of another net at the n-tap spacing
    set x [expr {[primcell::rings::edge $fourthRing 2] + $ntapToNtap + [dict get $margin pfet]}]
    lassign [primcell::rings::ringed pfet $x $y] fifth fifthRing
    primcell::rings::checkGap "n-tap rings" [primcell::rings::edge $fourthRing 2] [primcell::rings::edge $fifthRing 0] $ntapToNtap

    # Share the right side of that ring exactly, on the same net
    set x [expr {[lindex [dict get $fifthRing inner] 2] + $ringWidth + $clearance}]
    lassign [primcell::rings::ringed pfet $x $y] sixth sixthRing

    # Label the terminals
    set devices [list $first $second $third $fourth $fifth $sixth]
    set index 0
    foreach device $devices {
        incr index
        kit::pins $device [list gate g$index source s$index drain.a d$index]
    }
    kit::pin vss [kit::firstOf $firstRing ring]
    kit::pin vdd_left [kit::firstOf $fourthRing ring]
    kit::pin vdd_right [kit::firstOf $fifthRing ring]

    return [dict create devices $devices rings [list $firstRing $secondRing $thirdRing $fourthRing $fifthRing $sixthRing]]
}
