# Bias floorplan

source [file join [file dirname [file dirname [file normalize [info script]]]] kit kit.tcl]

namespace eval bias {
    # Bbox margin of a primitive inside a ring of the default width and clearance
    variable ringMargin [dict create ptap [expr {0.4 + 0.34 + 0.125}] ntap [expr {0.4 + 0.34 + 0.18}]]
    variable pitch 0.46
}

# Draw the bias cell from its sizing and give its bbox, ports, shapes and parts
proc bias::build {name design {children {}}} {
    variable ringMargin
    variable pitch
    kit::begin $name {met3 met4}

    # Check the entries of the sizing
    set m1 [kit::entry $design devices m1 {d ng g ng s vss b vss}]
    set m2 [kit::entry $design devices m2 {d pd g ng s rsrc b vss}]
    set mkick [kit::entry $design devices mkick {d pd g kick s vss b vss}]
    set mclear [kit::entry $design devices mclear {d kick g ng s vss b vss}]
    set m3 [kit::entry $design devices m3 {d pd g pd s vdd b vdd}]
    set m4 [kit::entry $design devices m4 {d ng g pd s vdd b vdd}]
    set outputs {}
    for {set i 1} {$i <= 9} {incr i} {
        lappend outputs [kit::entry $design devices mo$i [list d out$i g pd s vdd b vdd]]
    }
    foreach {first second} [list $m1 $m2 $mkick $mclear] {
        if {![kit::same $first $second {w l}]} {
            error "devices that are drawn together must have the same w and l"
        }
    }
    foreach device [concat [list $m4] $outputs] {
        if {![kit::same $m3 $device {w l m}]} {
            error "every device of the PMOS row must match the diode m3"
        }
    }
    if {[dict get $mkick m] != [dict get $mclear m]} {
        error "mkick and mclear must have the same finger count"
    }
    set half [expr {[dict get $m2 m] / 2}]
    if {[dict get $m2 m] % 4 || [dict get $m1 m] != 2 || $half < 2} {
        error "m2 must split into two rows of an even finger count beside a two-finger m1"
    }
    set cap [kit::entry $design capacitors ckick {top kick bottom vdd}]
    if {[dict get $cap m] != 1} {
        error "the kick capacitor must be a single unit"
    }
    set resistor [dict get $design resistor]
    if {[dict get $resistor sub] ne "vss"} {
        error "the string body must be on vss"
    }
    set segments [dict get $resistor segments]
    if {[dict get [lindex $segments 0] a] ne "vss"} {
        error "the string must start on vss"
    }

    # Measure the blocks
    # m3 goes to the centre of the PMOS row and m4 next to it, because the
    # mirror places the last odd pair nearest the centre.
    set names [list m3 2]
    for {set i 1} {$i <= 9} {incr i} {
        lappend names mo$i 2
    }
    lappend names m4 2
    set pmosOptions [list ladder::mirror -type pfet -w [dict get $m3 w] -l [dict get $m3 l] -devices $names]
    set m2Options [list ladder::mirror -type nfet -w [dict get $m2 w] -l [dict get $m2 l] \
        -devices [list m2 $half]]
    set m1Options [list ladder::mirror -type nfet -w [dict get $m1 w] -l [dict get $m1 l] \
        -devices {m1 2} -dummies [expr {$half / 2}]]
    set startOptions [list ladder::cc_pair -type nfet -w [dict get $mkick w] -l [dict get $mkick l] \
        -fingers [dict get $mkick m]]
    set capOptions [list ladder::cap_array -units {ckick 1} -w [dict get $cap side]]
    set pmosBox [dict get [kit::measure {*}$pmosOptions] bbox]
    set rowBox [dict get [kit::measure {*}$m2Options] bbox]
    set m1Box [dict get [kit::measure {*}$m1Options] bbox]
    set startBox [dict get [kit::measure {*}$startOptions] bbox]
    set capSize [kit::measure {*}$capOptions]
    set capBox [dict get $capSize bbox]
    if {abs([kit::width $rowBox] - [kit::width $m1Box]) > 0.001} {
        error "the m1 row ([kit::width $m1Box] um) must be as wide as an m2 row ([kit::width $rowBox] um)"
    }
    kit::progress "measured the blocks, PMOS row [format %.2f [kit::width $pmosBox]] um, NMOS rows [format %.2f [kit::width $rowBox]] um"

    # Draw the string segments to learn their heights
    # Every segment is drawn by the kit's generator and stepped at its own
    # pitch for nx resistors, bottoms level.
    # Each waits at a place of its own until the floorplan is known.
    set segmentBoxes {}
    set index 0
    foreach segment $segments {
        incr index
        lappend segmentBoxes [kit::resistor [dict get $segment name] [dict get $segment l] \
            [expr {-10.0 * $index}] -100]
        select clear
    }
    set segmentW [lindex $segmentBoxes 0 0]
    set segmentPitch [expr {$segmentW + [kit::rule res_space]}]
    set segmentTop [::tcl::mathfunc::max {*}[lmap size $segmentBoxes {lindex $size 1}]]
    set stringW [expr {([llength $segments] - 1) * $segmentPitch + $segmentW}]

    # ---------------------------------------------------------------
    # Floorplan
    # ---------------------------------------------------------------

    # Set the columns from the left: a riser channel, the NMOS ring, a
    # second channel, the start-up ring, the kick riser, the capacitor and
    # the string ring. The PMOS ring spans them all above.
    set ptap [dict get $ringMargin ptap]
    set ntap [dict get $ringMargin ntap]

    # Keep the string's ring 0.48 um from the resistor poly, and a little more
    set stringClearance 0.6
    set stringMargin [expr {$ptap - 0.4 + $stringClearance}]
    set xPdLeft 0.45
    set xNgLeft [expr {$xPdLeft + $pitch}]
    set xRsrcLeft [expr {$xNgLeft + $pitch}]
    set ringLeft [kit::snap [expr {$xRsrcLeft + 0.55}]]
    set rowGap 1.0
    set nmosX [expr {$ringLeft + $ptap}]
    set nmosRight [expr {$nmosX + 3 * [kit::width $rowBox] + 2 * $rowGap + $ptap}]
    set xRsrcRight [kit::snap [expr {$nmosRight + 0.55}]]
    set xNgRight [expr {$xRsrcRight + $pitch}]
    set xPdRight [expr {$xNgRight + $pitch}]
    set startX [kit::snap [expr {$xPdRight + 0.55 + $ptap}]]
    set startRight [expr {$startX + [kit::width $startBox] + $ptap}]
    set xKick [kit::snap [expr {$startRight + 0.55}]]
    set capX [kit::snap [expr {$xKick + 0.5}]]
    set stringRing [kit::snap [expr {$capX + [kit::width $capBox] + 1.2}]]
    set stringX [expr {$stringRing + $stringMargin}]

    # Set the heights: everything below the PMOS ring sits on a vss rail
    # at the bottom, and the NMOS ring hangs from the top of the string ring.
    set railY 0.3
    set lowY 0.6
    set lowTop [expr {$lowY + $segmentTop + 2 * $stringMargin}]
    set nmosY [kit::snap [expr {$lowTop - $ptap - [kit::height $rowBox]}]]
    set startY [kit::snap [expr {$lowY + $ptap}]]
    set capY [kit::snap [expr {$lowY + 1.0}]]
    set pmosY [kit::snap [expr {$lowTop + 0.3 + $ntap}]]
    set pmosX [kit::snap [expr {$ringLeft + $ntap}]]

    # ---------------------------------------------------------------
    # Devices
    # ---------------------------------------------------------------

    # Draw the PMOS mirror row and its ring
    set pmos [{*}$pmosOptions -origin [list $pmosX $pmosY]]
    set pmosRing [ladder::guard_ring -type ntap -box [dict get $pmos bbox]]

    # Draw m2 in two rows either side of m1, common-centroid in x
    set m2a [{*}$m2Options -origin [list $nmosX $nmosY]]
    set x [kit::snap [expr {$nmosX + [kit::width $rowBox] + $rowGap}]]
    set m1Row [{*}$m1Options -origin [list $x $nmosY]]
    set x [kit::snap [expr {$x + [kit::width $rowBox] + $rowGap}]]
    set m2b [{*}$m2Options -origin [list $x $nmosY]]
    set nmosRing [ladder::guard_ring -type ptap \
        -box [ladder::Union [list [dict get $m2a bbox] [dict get $m2b bbox]]]]
    kit::progress "drew the PMOS row and the NMOS rows m2 m1 m2, m1 offset [dict get $m1Row offsets m1] um in its row"

    # Draw the start-up pair: a is mkick, b is mclear
    set start [{*}$startOptions -origin [list $startX $startY]]
    set startRing [ladder::guard_ring -type ptap -box [dict get $start bbox]]

    # Draw the kick capacitor
    set capArray [{*}$capOptions -origin [list $capX $capY]]

    # Place the string segments, bottoms level
    set contacts {}
    set index 0
    foreach segment $segments {
        set name [dict get $segment name]
        set x [kit::snap [expr {$stringX + $index * $segmentPitch}]]
        select cell $name
        move to [format %.3fum $x] [format %.3fum [expr {$lowY + $stringMargin}]]
        select clear
        lappend contacts [kit::segmentContacts $name]
        incr index
    }
    set stringBox [list $stringX [expr {$lowY + $stringMargin}] [expr {$stringX + $stringW}] \
        [expr {$lowY + $stringMargin + $segmentTop}]]
    set resistorRing [ladder::guard_ring -type ptap -box $stringBox -clearance $stringClearance]
    kit::progress "placed [llength $segments] string segments of [format %.3f $segmentW] um at [format %.2f $segmentPitch] um pitch"

    # ---------------------------------------------------------------
    # Routing
    # ---------------------------------------------------------------

    set padX [lindex [kit::pad via1 met2] 0]
    set padY [lindex [kit::pad via1 met1] 1]

    # Tie the PMOS sources to their ring
    set xVdd [kit::centreX [lindex [dict get $pmosRing terminals ring] 3]]
    kit::reach vdd [kit::firstOf $pmos source] $xVdd

    # Join the NMOS gate tracks across the row gaps
    set gateLeft [kit::firstOf $m2a gate]
    set gateRight [kit::firstOf $m2b gate]
    set gateY [kit::centreY $gateLeft]
    kit::hwire ng $gateY [lindex $gateLeft 3] [lindex $gateRight 1]

    # Strap m1 as a diode in the left gap
    set xStrap [kit::snap [expr {[lindex [dict get $m2a bbox] 2] + $rowGap / 2.0}]]
    set y [kit::reach ng [kit::firstOf $m1Row drain.m1] $xStrap]
    kit::via1 ng $xStrap $gateY
    kit::vwire ng $xStrap [expr {$gateY - $padY}] [expr {$y + $padY}]

    # Tie the m1 source to the ring top in the right gap
    set xTie [kit::snap [expr {[lindex [dict get $m1Row bbox] 2] + $rowGap / 2.0}]]
    set y [kit::reach vss [kit::firstOf $m1Row source] $xTie]
    set ringTop [lindex [dict get $nmosRing terminals ring] 1]
    kit::vwire vss $xTie [expr {$y - $padY}] [expr {[lindex $ringTop 2] + 0.1}]

    # Tie the start-up sources to the left side of their ring
    set xStartVss [kit::centreX [lindex [dict get $startRing terminals ring] 2]]
    kit::reach vss [kit::firstOf $start source] $xStartVss

    # Route pd, ng and rsrc up the left channel
    set pdLeft [kit::trunk pd $xPdLeft [list [kit::firstOf $m2a drain.m2] [kit::firstOf $pmos gate] \
        [kit::firstOf $pmos drain.m3]]]
    set ngLeft [kit::trunk ng $xNgLeft [list [kit::firstOf $m2a gate] [kit::firstOf $pmos drain.m4]]]
    set joinY [kit::snap [expr {[lindex [dict get $nmosRing bbox] 1] - 0.45}]]
    set rsrcLeft [kit::trunk rsrc $xRsrcLeft [list [kit::firstOf $m2a source]] [list $joinY]]

    # Route the right halves in the second channel
    set pmosRingBottom [lindex [dict get $pmosRing terminals ring] 0]
    set topY [kit::snap [expr {[lindex $pmosRingBottom 2] - [kit::rule met1_space] - [lindex [kit::pad via1 met1] 1]}]]
    kit::trunk rsrc $xRsrcRight [list [kit::firstOf $m2b source]] [list $joinY]
    kit::trunk ng $xNgRight [list [kit::firstOf $m2b gate] [kit::firstOf $start gate.b]]
    kit::trunk pd $xPdRight [list [kit::firstOf $m2b drain.m2] [kit::firstOf $start drain.a]] [list $topY]

    # Join rsrc under the NMOS ring
    kit::hwire rsrc $joinY [expr {$xRsrcLeft - $padX}] [expr {$xRsrcRight + $padX}]
    kit::via1 rsrc $xRsrcLeft $joinY
    kit::via1 rsrc $xRsrcRight $joinY

    # Climb from the pd riser through the PMOS ring onto the gate track
    set gateTrack [kit::firstOf $pmos gate]
    kit::via1 pd $xPdRight $topY
    kit::wire pd met2 [expr {$xPdRight - 0.15}] $topY [expr {$xPdRight + 0.15}] [lindex $gateTrack 4]

    # Route kick from the pair to the capacitor top
    set capTop [lindex [dict get $capArray terminals top] 1]
    set kickRiser [kit::trunk kick $xKick [list [kit::firstOf $start gate.a] [kit::firstOf $start drain.b]]]
    set y [kit::centreY [kit::firstOf $start gate.a]]
    if {$y - 0.15 < [lindex $capTop 2] || $y + 0.15 > [lindex $capTop 4]} {
        error "the capacitor top pad does not reach the height of the kick gate track"
    }
    kit::hwire kick $y $xKick [lindex $capTop 3]

    # Tie the capacitor bottom to the PMOS ring
    set bus [lindex [dict get $capArray terminals bottom.ckick] 0]
    kit::wire vdd met1 [lindex $bus 1] [lindex $bus 2] [lindex $bus 3] [expr {[lindex $pmosRingBottom 2] + 0.1}]

    # Join the string segments at alternate ends, the first pair at the top
    # The nodes are those of the sizing, so each tap is labelled on the join
    # that ends its segment, or on the free end of the last one.
    set nodes [list [dict get [lindex $segments 0] a]]
    foreach segment $segments {
        lappend nodes [dict get $segment b]
    }
    set ends [kit::series $contacts $nodes top]
    lappend ends [lindex $contacts end [expr {[llength $segments] % 2}]]

    # Tie the bottom of the string to its ring
    set first [lindex $contacts 0 0]
    set ringBottom [lindex [dict get $resistorRing terminals ring] 0]
    kit::wire vss met1 [lindex $first 1] [expr {[lindex $ringBottom 4] - 0.1}] [lindex $first 3] [lindex $first 4]

    # Run the vss rail under the lower blocks and drop the NMOS ring onto it
    set xDrop [kit::snap [expr {$nmosX + 1.0}]]
    set nmosBottom [lindex [dict get $nmosRing terminals ring] 0]
    set railRight [kit::centreX [lindex [dict get $resistorRing terminals ring] 2]]
    kit::hwire vss $railY [expr {$xDrop - $padX}] [expr {$railRight + $padX}]
    kit::via1 vss $xDrop $railY
    kit::vwire vss $xDrop [expr {$railY - $padY}] [expr {[lindex $nmosBottom 2] + 0.1}]
    foreach ring [list $startRing $resistorRing] {
        set side [lindex [dict get $ring terminals ring] 2]
        kit::via1 vss [kit::centreX $side] $railY
        kit::wire vss met1 [lindex $side 1] [expr {$railY - $padY}] [lindex $side 3] [lindex $side 2]
    }
    kit::progress "routed the cell"

    # ---------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------

    # Bring the outputs out of the PMOS ring on their tracks
    set outRight [kit::snap [expr {[lindex [dict get $pmosRing bbox] 2] + 0.3}]]
    for {set i 1} {$i <= 9} {incr i} {
        set track [kit::firstOf $pmos drain.mo$i]
        lassign $track layer x1 y1 x2 y2
        kit::portLabel out$i [kit::wire out$i met2 $x2 $y1 $outRight $y2]
    }

    # Label the taps on their joins and the supplies on their rings
    set index 0
    foreach segment $segments {
        set net [dict get $segment b]
        if {[string match rtap* $net]} {
            kit::portLabel $net [lindex $ends $index]
        }
        incr index
    }
    kit::portLabel rsrc $rsrcLeft
    kit::portLabel vdd [lindex [dict get $pmosRing terminals ring] 3]
    kit::portLabel vss [lindex [dict get $nmosRing terminals ring] 2]

    # Name the inner nets that the benches reach in the extracted netlist
    kit::netLabel pd $pdLeft
    kit::netLabel ng $ngLeft
    kit::netLabel kick $kickRiser

    return [kit::result parts [dict create pmos $pmos m2a $m2a m1 $m1Row m2b $m2b start $start cap $capArray \
        pmosRing $pmosRing nmosRing $nmosRing startRing $startRing resistorRing $resistorRing]]
}
