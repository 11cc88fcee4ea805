# Guard ring neighbours test cell

source [file join [file dirname [file normalize [info script]]] cell.tcl]

# Bbox spacings from the primitive library guide
set ptapToNtap 0.005
set ptapToPtap 0.02
set ntapToNtap 1.27

# Ring bbox beyond the device bbox at the default width and clearance
# The p-tap ring grows by its psdm implant and the n-tap ring by its n-well.
set ringWidth 0.34
set clearance 0.4
set margin [dict create \
    nfet [expr {$clearance + $ringWidth + 0.125}] \
    pfet [expr {$clearance + $ringWidth + 0.18}]]

proc ringed {type x y} {
    set device [ladder::mirror -type $type -w 0.42 -l 0.35 -devices {a 2} -origin [list $x $y]]
    set tap [dict get {nfet ptap pfet ntap} $type]
    set ring [ladder::guard_ring -type $tap -box [dict get $device bbox]]
    return [list $device $ring]
}

proc edge {result index} {
    return [lindex [dict get $result bbox] $index]
}

# Stop if two bbox edges are not the planned gap apart
proc checkGap {what low high gap} {
    if {abs($high - $low - $gap) > 0.001} {
        error "$what: bbox gap [expr {$high - $low}] um, planned $gap um"
    }
}

primcell::build prim_rings {
    # Draw the first p-tap ring
    lassign [ringed nfet 0 0] first firstRing
    set deviceWidth [expr {[edge $first 2] - [edge $first 0]}]

    # Share the right side of the first ring exactly
    set x [expr {[lindex [dict get $firstRing inner] 2] + $ringWidth + $clearance}]
    lassign [ringed nfet $x 0] second secondRing

    # Place a p-tap ring at the p-tap spacing to the left
    set x [expr {[edge $firstRing 0] - $ptapToPtap - [dict get $margin nfet] - $deviceWidth}]
    lassign [ringed nfet $x 0] third thirdRing
    checkGap "p-tap rings" [edge $thirdRing 2] [edge $firstRing 0] $ptapToPtap

    # Place an n-tap ring above at the p-tap to n-tap spacing
    set y [expr {[edge $firstRing 3] + $ptapToNtap + [dict get $margin pfet]}]
    lassign [ringed pfet 0 $y] fourth fourthRing
    checkGap "p-tap and n-tap rings" [edge $firstRing 3] [edge $fourthRing 1] $ptapToNtap

    # Place an n-tap ring of another net at the n-tap spacing
    set x [expr {[edge $fourthRing 2] + $ntapToNtap + [dict get $margin pfet]}]
    lassign [ringed pfet $x $y] fifth fifthRing
    checkGap "n-tap rings" [edge $fourthRing 2] [edge $fifthRing 0] $ntapToNtap

    # Share the right side of that ring exactly, on the same net
    set x [expr {[lindex [dict get $fifthRing inner] 2] + $ringWidth + $clearance}]
    lassign [ringed pfet $x $y] sixth sixthRing

    # Label the terminals
    set index 0
    foreach device [list $first $second $third $fourth $fifth $sixth] {
        incr index
        primcell::pins $device [list gate g$index source s$index drain.a d$index]
    }
    primcell::pin vss [primcell::first $firstRing ring]
    primcell::pin vdd_left [primcell::first $fourthRing ring]
    primcell::pin vdd_right [primcell::first $fifthRing ring]
}
