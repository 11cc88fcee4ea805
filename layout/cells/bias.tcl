# bias layout

package require json

set cellDir [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $cellDir]]
set buildDir [file join $repo build bias]
source [file join $repo layout primitives primitives.tcl]

# ---------------------------------------------------------------
# Drawing helpers (um)
# ---------------------------------------------------------------

namespace eval bias {
    # Bbox margin of a primitive inside a ring of the default width and clearance
    variable ringMargin [dict create ptap [expr {0.4 + 0.34 + 0.125}] ntap [expr {0.4 + 0.34 + 0.18}]]
    variable pitch 0.46
}

proc bias::progress {text} {
    puts "bias: $text"
    flush stdout
}

proc bias::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc bias::paintBox {layer x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3fum [snap $value]]
    }
    box values {*}$values
    paint $layer
}

proc bias::magicLayer {layer} {
    return [dict get {met1 metal1 met2 metal2} $layer]
}

proc bias::wire {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    paintBox [magicLayer $layer] $x1 $y1 $x2 $y2
    return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc bias::hwire {y x1 x2} {
    return [wire met2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]]
}

proc bias::vwire {x y1 y2} {
    return [wire met1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2]
}

# Drop a via1 with met1 and met2 around it
proc bias::via1 {x y} {
    wire met1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    wire met2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    paintBox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias::centreX {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc bias::centreY {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Run met2 from a met2 rectangle to a riser at x and end in a via1
proc bias::reach {rect x} {
    lassign $rect layer x1 y1 x2 y2
    set y [centreY $rect]
    if {$x > $x2} {
        hwire $y $x1 [expr {$x + 0.16}]
    } else {
        hwire $y [expr {$x - 0.16}] $x2
    }
    via1 $x $y
    return $y
}

# Draw a met1 riser through a list of y values
proc bias::riser {x ys} {
    set low [::tcl::mathfunc::min {*}$ys]
    set high [::tcl::mathfunc::max {*}$ys]
    return [vwire $x [expr {$low - 0.16}] [expr {$high + 0.16}]]
}

# Reach every rectangle from a riser at x and draw the riser through them all
proc bias::trunk {x rects {more {}}} {
    set ys $more
    foreach rect $rects {
        lappend ys [reach $rect $x]
    }
    return [riser $x $ys]
}

proc bias::firstOf {result name} {
    return [lindex [dict get $result terminals $name] 0]
}

proc bias::edge {box index} {
    return [lindex $box $index]
}

proc bias::width {box} {
    return [expr {[edge $box 2] - [edge $box 0]}]
}

proc bias::height {box} {
    return [expr {[edge $box 3] - [edge $box 1]}]
}

# Draw a primitive in a scratch cell to learn its size
proc bias::measure {command args} {
    cellname create bias_scratch
    load bias_scratch
    select top cell
    edit
    set result [$command {*}$args -origin {0 0}]
    load bias
    select top cell
    edit
    cellname delete bias_scratch
    return $result
}

# Find the met1 contacts at the bottom and top of a placed kit resistor
# Magic selects no paint inside a subcell from the parent, so the contacts
# are read in the resistor's own cell and moved to where it was placed.
proc bias::segmentContacts {instance} {
    select cell $instance
    lassign [select bbox] px1 py1 px2 py2
    set child [instance list celldef $instance]
    load $child
    select top cell
    lassign [select bbox] cx1 cy1 cx2 cy2
    set dx [expr {($px1 - $cx1) / 200.0}]
    set dy [expr {($py1 - $cy1) / 200.0}]
    set middle [expr {($cy1 + $cy2) / 400.0}]
    set contacts {}
    foreach {low high} [list [expr {$cy1 / 200.0}] $middle $middle [expr {$cy2 / 200.0}]] {
        box values {*}[lmap value [list [expr {$cx1 / 200.0}] $low [expr {$cx2 / 200.0}] $high] {
            format %.3fum $value
        }]
        select area metal1
        if {[lindex [what -list] 0] eq ""} {
            error "no met1 contact in $child between y [format %.3f $low] and [format %.3f $high] um"
        }
        lassign [select bbox] x1 y1 x2 y2
        select clear
        lappend contacts [list met1 [expr {$x1 / 200.0 + $dx}] [expr {$y1 / 200.0 + $dy}] \
            [expr {$x2 / 200.0 + $dx}] [expr {$y2 / 200.0 + $dy}]]
    }
    load bias
    select top cell
    edit
    return $contacts
}

# Read an entry of the sizing and check the nets that the floorplan routes
proc bias::entry {design group name nets} {
    set entry [dict get $design $group $name]
    dict for {key net} $nets {
        if {[dict get $entry $key] ne $net} {
            error "$group $name has $key on [dict get $entry $key], but the floorplan routes it to $net"
        }
    }
    return $entry
}

proc bias::same {first second keys} {
    foreach key $keys {
        if {[dict get $first $key] != [dict get $second $key]} {
            return 0
        }
    }
    return 1
}

proc bias::portLabel {name rect} {
    lassign $rect layer x1 y1 x2 y2
    paintBox [magicLayer $layer] $x1 $y1 $x2 $y2
    label $name c [magicLayer $layer]
    port make
}

# Name an inner net for the benches, which reach it in the extracted netlist
proc bias::netLabel {name rect} {
    lassign $rect layer x1 y1 x2 y2
    paintBox [magicLayer $layer] $x1 $y1 $x2 $y2
    label $name c [magicLayer $layer]
}

# ---------------------------------------------------------------
# Cell
# ---------------------------------------------------------------

proc bias::build {} {
    global buildDir
    variable ringMargin
    variable pitch

    # Read the sizing
    set path [file join $buildDir bias.json]
    set file [open $path]
    set design [json::json2dict [read $file]]
    close $file
    progress "read $path"

    set m1 [entry $design devices m1 {d ng g ng s vss b vss}]
    set m2 [entry $design devices m2 {d pd g ng s rsrc b vss}]
    set mkick [entry $design devices mkick {d pd g kick s vss b vss}]
    set mclear [entry $design devices mclear {d kick g ng s vss b vss}]
    set m3 [entry $design devices m3 {d pd g pd s vdd b vdd}]
    set m4 [entry $design devices m4 {d ng g pd s vdd b vdd}]
    set outputs {}
    for {set i 1} {$i <= 9} {incr i} {
        lappend outputs [entry $design devices mo$i [list d out$i g pd s vdd b vdd]]
    }
    foreach {first second} [list $m1 $m2 $mkick $mclear] {
        if {![same $first $second {w l}]} {
            error "devices that are drawn together must have the same w and l"
        }
    }
    foreach device [concat [list $m4] $outputs] {
        if {![same $m3 $device {w l m}]} {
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
    set cap [entry $design capacitors ckick {top kick bottom vdd}]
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
    set pmosBox [dict get [measure {*}$pmosOptions] bbox]
    set rowBox [dict get [measure {*}$m2Options] bbox]
    set m1Box [dict get [measure {*}$m1Options] bbox]
    set startBox [dict get [measure {*}$startOptions] bbox]
    set capSize [measure {*}$capOptions]
    set capBox [dict get $capSize bbox]
    if {abs([width $rowBox] - [width $m1Box]) > 0.001} {
        error "the m1 row ([width $m1Box] um) must be as wide as an m2 row ([width $rowBox] um)"
    }
    progress "measured the blocks, PMOS row [format %.2f [width $pmosBox]] um, NMOS rows [format %.2f [width $rowBox]] um"

    # Draw the string segments to learn their heights
    # Every segment is drawn by the kit's generator and stepped at its own
    # pitch for nx resistors, bottoms level.
    # Each is drawn at a place of its own, because Magic refuses a cell on
    # an exact copy of itself and equal segments share one cell.
    set segmentBoxes {}
    set index 0
    foreach segment $segments {
        incr index
        set name [dict get $segment name]
        box values [format %.3fum [expr {-10.0 * $index}]] -100um [format %.3fum [expr {-10.0 * $index}]] -100um
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name l [dict get $segment l] guard 0
        select cell $name
        lassign [select bbox] x1 y1 x2 y2
        lappend segmentBoxes [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
        select clear
    }
    set segmentW [lindex $segmentBoxes 0 0]
    set segmentPitch [expr {$segmentW + 0.48}]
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
    set ringLeft [snap [expr {$xRsrcLeft + 0.55}]]
    set rowGap 1.0
    set nmosX [expr {$ringLeft + $ptap}]
    set nmosRight [expr {$nmosX + 3 * [width $rowBox] + 2 * $rowGap + $ptap}]
    set xRsrcRight [snap [expr {$nmosRight + 0.55}]]
    set xNgRight [expr {$xRsrcRight + $pitch}]
    set xPdRight [expr {$xNgRight + $pitch}]
    set startX [snap [expr {$xPdRight + 0.55 + $ptap}]]
    set startRight [expr {$startX + [width $startBox] + $ptap}]
    set xKick [snap [expr {$startRight + 0.55}]]
    set capX [snap [expr {$xKick + 0.5}]]
    set stringRing [snap [expr {$capX + [width $capBox] + 1.2}]]
    set stringX [expr {$stringRing + $stringMargin}]

    # Set the heights: everything below the PMOS ring sits on a vss rail
    # at the bottom, and the NMOS ring hangs from the top of the string ring.
    set railY 0.3
    set lowY 0.6
    set lowTop [expr {$lowY + $segmentTop + 2 * $stringMargin}]
    set nmosY [snap [expr {$lowTop - $ptap - [height $rowBox]}]]
    set startY [snap [expr {$lowY + $ptap}]]
    set capY [snap [expr {$lowY + 1.0}]]
    set pmosY [snap [expr {$lowTop + 0.3 + $ntap}]]
    set pmosX [snap [expr {$ringLeft + $ntap}]]

    # ---------------------------------------------------------------
    # Devices
    # ---------------------------------------------------------------

    # Draw the PMOS mirror row and its ring
    set pmos [{*}$pmosOptions -origin [list $pmosX $pmosY]]
    set pmosRing [ladder::guard_ring -type ntap -box [dict get $pmos bbox]]

    # Draw m2 in two rows either side of m1, common-centroid in x
    set m2a [{*}$m2Options -origin [list $nmosX $nmosY]]
    set x [snap [expr {$nmosX + [width $rowBox] + $rowGap}]]
    set m1Row [{*}$m1Options -origin [list $x $nmosY]]
    set x [snap [expr {$x + [width $rowBox] + $rowGap}]]
    set m2b [{*}$m2Options -origin [list $x $nmosY]]
    set nmosRing [ladder::guard_ring -type ptap \
        -box [ladder::Union [list [dict get $m2a bbox] [dict get $m2b bbox]]]]
    progress "drew the PMOS row and the NMOS rows m2 m1 m2, m1 offset [dict get $m1Row offsets m1] um in its row"

    # Draw the start-up pair: a is mkick, b is mclear
    set start [{*}$startOptions -origin [list $startX $startY]]
    set startRing [ladder::guard_ring -type ptap -box [dict get $start bbox]]

    # Draw the kick capacitor
    set capArray [{*}$capOptions -origin [list $capX $capY]]

    # Place the string segments, bottoms level
    set contacts {}
    set index 0
    foreach segment $segments size $segmentBoxes {
        set name [dict get $segment name]
        set x [snap [expr {$stringX + $index * $segmentPitch}]]
        select cell $name
        move to [format %.3fum $x] [format %.3fum [expr {$lowY + $stringMargin}]]
        select clear
        lappend contacts [segmentContacts $name]
        incr index
    }
    set stringBox [list $stringX [expr {$lowY + $stringMargin}] [expr {$stringX + $stringW}] \
        [expr {$lowY + $stringMargin + $segmentTop}]]
    set resistorRing [ladder::guard_ring -type ptap -box $stringBox -clearance $stringClearance]
    progress "placed [llength $segments] string segments of [format %.3f $segmentW] um at [format %.2f $segmentPitch] um pitch"

    # ---------------------------------------------------------------
    # Routing
    # ---------------------------------------------------------------

    # Tie the PMOS sources to their ring
    set xVdd [centreX [lindex [dict get $pmosRing terminals ring] 3]]
    reach [firstOf $pmos source] $xVdd

    # Join the NMOS gate tracks across the row gaps
    set gateLeft [firstOf $m2a gate]
    set gateRight [firstOf $m2b gate]
    set gateY [centreY $gateLeft]
    hwire $gateY [lindex $gateLeft 3] [lindex $gateRight 1]

    # Strap m1 as a diode in the left gap
    set xStrap [snap [expr {[edge [dict get $m2a bbox] 2] + $rowGap / 2.0}]]
    set y [reach [firstOf $m1Row drain.m1] $xStrap]
    via1 $xStrap $gateY
    vwire $xStrap [expr {$gateY - 0.16}] [expr {$y + 0.16}]

    # Tie the m1 source to the ring top in the right gap
    set xTie [snap [expr {[edge [dict get $m1Row bbox] 2] + $rowGap / 2.0}]]
    set y [reach [firstOf $m1Row source] $xTie]
    set ringTop [lindex [dict get $nmosRing terminals ring] 1]
    vwire $xTie [expr {$y - 0.16}] [expr {[lindex $ringTop 2] + 0.1}]

    # Tie the start-up sources to the left side of their ring
    set xStartVss [centreX [lindex [dict get $startRing terminals ring] 2]]
    reach [firstOf $start source] $xStartVss

    # Route pd, ng and rsrc up the left channel
    set pdLeft [trunk $xPdLeft [list [firstOf $m2a drain.m2] [firstOf $pmos gate] [firstOf $pmos drain.m3]]]
    set ngLeft [trunk $xNgLeft [list [firstOf $m2a gate] [firstOf $pmos drain.m4]]]
    set joinY [snap [expr {[edge [dict get $nmosRing bbox] 1] - 0.45}]]
    set rsrcLeft [trunk $xRsrcLeft [list [firstOf $m2a source]] [list $joinY]]

    # Route the right halves in the second channel
    set pmosRingBottom [lindex [dict get $pmosRing terminals ring] 0]
    set topY [snap [expr {[lindex $pmosRingBottom 2] - 0.14 - 0.16}]]
    trunk $xRsrcRight [list [firstOf $m2b source]] [list $joinY]
    trunk $xNgRight [list [firstOf $m2b gate] [firstOf $start gate.b]]
    trunk $xPdRight [list [firstOf $m2b drain.m2] [firstOf $start drain.a]] [list $topY]

    # Join rsrc under the NMOS ring
    hwire $joinY [expr {$xRsrcLeft - 0.16}] [expr {$xRsrcRight + 0.16}]
    via1 $xRsrcLeft $joinY
    via1 $xRsrcRight $joinY

    # Climb from the pd riser through the PMOS ring onto the gate track
    set gateTrack [firstOf $pmos gate]
    via1 $xPdRight $topY
    wire met2 [expr {$xPdRight - 0.15}] $topY [expr {$xPdRight + 0.15}] [lindex $gateTrack 4]

    # Route kick from the pair to the capacitor top
    set capTop [lindex [dict get $capArray terminals top] 1]
    set kickRiser [trunk $xKick [list [firstOf $start gate.a] [firstOf $start drain.b]]]
    set y [centreY [firstOf $start gate.a]]
    if {$y - 0.15 < [lindex $capTop 2] || $y + 0.15 > [lindex $capTop 4]} {
        error "the capacitor top pad does not reach the height of the kick gate track"
    }
    hwire $y $xKick [lindex $capTop 3]

    # Tie the capacitor bottom to the PMOS ring
    set bus [lindex [dict get $capArray terminals bottom.ckick] 0]
    wire met1 [lindex $bus 1] [lindex $bus 2] [lindex $bus 3] [expr {[lindex $pmosRingBottom 2] + 0.1}]

    # Join the string segments at alternate ends
    # Odd joins are at the top, where neighbours of two steps differ in
    # height, so the lower contact climbs to the higher one first.
    set nodes [list [dict get [lindex $segments 0] a]]
    foreach segment $segments {
        lappend nodes [dict get $segment b]
    }
    set count [llength $segments]
    set ends {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set atTop [expr {$i % 2 == 0}]
        set here [lindex $contacts $i $atTop]
        set next [lindex $contacts [expr {$i + 1}] $atTop]
        lassign $here layer x1 y1 x2 y2
        lassign $next layer a1 b1 a2 b2
        if {$atTop} {
            set high [expr {max($y2, $b2)}]
            wire met1 $x1 $y1 $x2 $high
            wire met1 $a1 $b1 $a2 $high
            lappend ends [wire met1 $x1 [expr {$high - 0.3}] $a2 $high]
        } else {
            lappend ends [wire met1 $x1 $y1 $a2 [expr {$y1 + 0.3}]]
        }
    }
    lappend ends [lindex $contacts end [expr {($count - 1) % 2 == 0}]]

    # Tie the bottom of the string to its ring
    set first [lindex $contacts 0 0]
    set ringBottom [lindex [dict get $resistorRing terminals ring] 0]
    wire met1 [lindex $first 1] [expr {[lindex $ringBottom 4] - 0.1}] [lindex $first 3] [lindex $first 4]

    # Run the vss rail under the lower blocks and drop the NMOS ring onto it
    set xDrop [snap [expr {$nmosX + 1.0}]]
    set nmosBottom [lindex [dict get $nmosRing terminals ring] 0]
    set railRight [centreX [lindex [dict get $resistorRing terminals ring] 2]]
    hwire $railY [expr {$xDrop - 0.16}] [expr {$railRight + 0.16}]
    via1 $xDrop $railY
    vwire $xDrop [expr {$railY - 0.16}] [expr {[lindex $nmosBottom 2] + 0.1}]
    foreach ring [list $startRing $resistorRing] {
        set side [lindex [dict get $ring terminals ring] 2]
        via1 [centreX $side] $railY
        wire met1 [lindex $side 1] [expr {$railY - 0.16}] [lindex $side 3] [lindex $side 2]
    }
    progress "routed the cell"

    # ---------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------

    # Bring the outputs out of the PMOS ring on their tracks
    set outRight [snap [expr {[edge [dict get $pmosRing bbox] 2] + 0.3}]]
    for {set i 1} {$i <= 9} {incr i} {
        set track [firstOf $pmos drain.mo$i]
        lassign $track layer x1 y1 x2 y2
        portLabel out$i [wire met2 $x2 $y1 $outRight $y2]
    }

    # Label the taps on their joins and the supplies on their rings
    set index 0
    foreach segment $segments {
        set net [dict get $segment b]
        if {[string match rtap* $net]} {
            portLabel $net [lindex $ends $index]
        }
        incr index
    }
    portLabel rsrc $rsrcLeft
    portLabel vdd [lindex [dict get $pmosRing terminals ring] 3]
    portLabel vss [lindex [dict get $nmosRing terminals ring] 2]
    netLabel pd $pdLeft
    netLabel ng $ngLeft
    netLabel kick $kickRiser
}

proc bias::finish {} {
    global buildDir

    # Write the GDS
    set path [file join $buildDir bias.gds]
    select top cell
    gds write $path
    progress "wrote $path"

    # Report the size
    lassign [box values] x1 y1 x2 y2
    set w [expr {($x2 - $x1) / 200.0}]
    set h [expr {($y2 - $y1) / 200.0}]
    progress "cell [format %.2f $w] x [format %.2f $h] um, [format %.0f [expr {$w * $h}]] um2"
}

if {[catch {
    cellname create bias
    load bias
    select top cell
    edit
    bias::build
    bias::finish
} message options]} {
    puts stderr "bias: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
