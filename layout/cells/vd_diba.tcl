# VD-DIBA floorplan

source [file join [file dirname [file normalize [info script]]] ota.tcl]

namespace eval diba {}

# Draw a VD-DIBA from its sizing and the sizings of its two OTAs
# OTA1 (mi_ota_gm) sits on top and OTA2 (mi_ota_diff) upside down below it,
# with Rset hung from the out wire of OTA1. The parts give the placement
# of each OTA and the segments of Rset.
proc diba::build {cellName design {children {}}} {
    # Check what the floorplan takes for granted
    set instances [dict get $design instances]
    set upperCell [dict get $instances xota1 cell]
    set lowerCell [dict get $instances xota2 cell]
    if {$upperCell eq $lowerCell} {
        error "the floorplan needs two OTA cells, but xota1 and xota2 are both $upperCell"
    }
    foreach cell [list $lowerCell $upperCell] {
        if {![dict exists $children $cell]} {
            error "$cellName places $cell, but no sizing of $cell is given"
        }
    }
    set pins [dict create ota1 [dict get $instances xota1 pins] ota2 [dict get $instances xota2 pins]]
    set ports [dict get $design ports]
    foreach instance {ota1 ota2} {
        if {[dict get $pins $instance out] ne [dict get $pins $instance inn2]} {
            error "$instance has out on [dict get $pins $instance out] and inn2 on [dict get $pins $instance inn2], but the floorplan ties them"
        }
        foreach name {vdd vss} {
            if {[dict get $pins $instance $name] ne $name} {
                error "$instance has $name on [dict get $pins $instance $name]"
            }
        }
    }
    set rset [kit::entry $design resistors rset [list a [dict get $pins ota1 out] sub vss]]
    set rsetNet [dict get $rset b]

    # Draw the two OTAs as cells
    set lower [kit::make $lowerCell ota::build [dict get $children $lowerCell] $children]
    set upper [kit::make $upperCell ota::build [dict get $children $upperCell] $children]

    # Start the cell with all of its own metal checked
    kit::begin $cellName {met1 met2 met3 met4}
    kit::progress "drawing $cellName"

    # Place OTA1 at the origin
    kit::place ota1 $upperCell 0 0 0 [dict get $pins ota1]
    kit::adopt ota1
    set upperParts [dict get $upper parts]
    set lowerParts [dict get $lower parts]

    # Hang Rset from the out wire of OTA1, where it adds the least area
    # The column between the PMOS rings and the out risers is empty in both
    # OTAs but for met2 wires, so Rset can run down it through the channel,
    # and OTA2 then moves down to clear it. Right of both OTAs it widens the
    # cell instead, and the out wire is carried out to it on met2. Both ends
    # of an even string are at the top, where x drops from the out wire
    # straight onto the first segment.
    set count [dict get $rset segments]
    set span [expr {($count - 1) * ([dict get $rset w] + [kit::rule res_space])}]
    set inside [kit::snap [expr {max([lindex [dict get $upperParts pmosRing bbox] 2],
        [lindex [dict get $lowerParts pmosRing bbox] 2]) + 1.2}]]
    set outside [kit::snap [expr {max([lindex [dict get $upper bbox] 2], [lindex [dict get $lower bbox] 2]) + 1.2}]]
    set columns [list $outside]
    if {$inside + $span + 1.0 < min([dict get $upperParts xOut], [dict get $lowerParts xOut])} {
        set columns [list $inside $outside]
    }
    set capBottom [::tcl::mathfunc::min {*}[lmap name {cp cn cc cac} {lindex [dict get $upperParts $name bbox] 1}]]
    set xWire ""
    foreach wire [kit::wires ota1 out] {
        lassign $wire layer x1 y1 x2 y2
        if {$y2 < $capBottom - 1.0 && ($xWire eq "" || $x2 > [lindex $xWire 3]
            || ($x2 == [lindex $xWire 3] && $y1 > [lindex $xWire 2]))} {
            set xWire $wire
        }
    }
    set yOut [kit::centreY $xWire]
    set top [kit::snap [expr {$yOut + 0.4}]]
    set column [lindex $columns 0]
    set chain [kit::segments rset $count [dict get $rset l] $column $top]
    set rsetBottom [expr {$top - [dict get $chain height]}]
    set lastX [expr {$column + ($count - 1) * [dict get $chain pitch]}]

    # Weigh the columns by the area of the cell
    set upperBottom [::tcl::mathfunc::min [lindex [dict get $upper bbox] 1] \
        [lindex [dict get $upperParts nmosRing bbox] 1] [lindex [dict get $upperParts pmosRing bbox] 1]]
    set lowerBottom [::tcl::mathfunc::min [lindex [dict get $lower bbox] 1] \
        [lindex [dict get $lowerParts nmosRing bbox] 1] [lindex [dict get $lowerParts pmosRing bbox] 1]]
    set leftBound [expr {min([lindex [dict get $upper bbox] 0], [lindex [dict get $lower bbox] 0]) - 2.0}]

    # Keep the channel 1 um wide, and the n-wells of PMOS rings that face each other 1.27 um apart (nwell.2a)
    set channelDy [expr {$upperBottom - 1.0 + $lowerBottom}]
    lassign [dict get $upperParts pmosRing bbox] a1 b1 a2 b2
    lassign [dict get $lowerParts pmosRing bbox] c1 d1 c2 d2
    if {$a1 < $c2 && $c1 < $a2} {
        set channelDy [expr {min($channelDy, $b1 + $d1 - [kit::rule nwell_space])}]
    }
    set best ""
    foreach candidate $columns {
        set end [expr {$candidate + $lastX - $column}]
        set dy $channelDy
        dict for {name stack} [dict get $lowerParts stacks] {
            lassign [dict get $stack bbox] x1 y1 x2 y2
            if {$x1 < $end + 1.0 && $x2 > $candidate - 1.0} {
                set dy [expr {min($dy, $rsetBottom - 1.0 + $y1)}]
            }
        }
        set height [expr {[lindex [dict get $upper bbox] 3] - $dy + [lindex [dict get $lower bbox] 3]}]
        set width [expr {max([lindex [dict get $upper bbox] 2], [lindex [dict get $lower bbox] 2], $end + 0.6) + 0.5 - $leftBound}]
        if {$best eq "" || $width * $height < [lindex $best 0]} {
            set best [list [expr {$width * $height}] $candidate $dy]
        }
    }
    lassign $best area choice dy
    set contacts [dict get $chain contacts]
    if {$choice != $column} {
        set shift [expr {$choice - $column}]
        for {set i 1} {$i <= $count} {incr i} {
            select cell rset_$i
            move right [format %.3fum $shift]
            select clear
        }
        set contacts [lmap pair $contacts {
            lmap rect $pair {
                lassign $rect layer x1 y1 x2 y2
                list $layer [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2
            }
        }]
        set column $choice
        set lastX [expr {$lastX + $shift}]
    }
    if {[lindex $xWire 3] < $column + 0.5
        && abs([kit::centreY [lrange [kit::extend [dict get $pins ota1 out] [list $xWire] [expr {$column + 0.5}]] 2 end]] - $yOut) > 0.001} {
        error "the out wire of OTA1 at y [format %.3f $yOut] cannot run straight out to Rset"
    }
    kit::series $contacts [kit::nodes rset $count [dict get $rset a] [dict get $rset b]] bottom
    lassign [lindex $contacts 0 1] layer x1 y1 x2 y2
    kit::via1 [dict get $pins ota1 out] [expr {($x1 + $x2) / 2.0}] $yOut
    kit::progress "hung Rset at x [format %.2f $column], $count segments of [format %.3f [dict get $chain height]] um, from the out wire at y [format %.3f $yOut]"

    # Place OTA2 upside down below the channel, clear of Rset
    # The rows of both OTAs then face the channel, which carries vdd, vss
    # and the Rset line, and the strings of both OTAs stay free of met3.
    set dy [expr {floor($dy * 100.0) / 100.0}]
    kit::place ota2 $lowerCell 0 $dy 1 [dict get $pins ota2]
    kit::adopt ota2
    set channelTop $upperBottom
    set channelBottom [expr {$dy - $lowerBottom}]
    set yChannel [kit::snap [expr {($channelTop + $channelBottom) / 2.0}]]
    kit::progress "placed OTA2 upside down at y [format %.2f $dy], channel [format %.2f [expr {$channelTop - $channelBottom}]] um"

    # Give each net with several pins on the left its own trunk there
    # The inputs inp1 and inp2 of both OTAs end in buses at the left edge
    # of the cells. The trunk of the net that Rset also reaches along the
    # channel comes first, next to the cells, so the channel line crosses
    # no other trunk.
    set left [expr {min([lindex [dict get $upper bbox] 0], [lindex [dict get $lower bbox] 0])}]
    set members [dict create]
    foreach instance {ota1 ota2} {
        foreach name {inp1 inp2} {
            dict lappend members [dict get $pins $instance $name] [list $instance $name]
        }
    }
    set trunkNets [list $rsetNet]
    dict for {net list} $members {
        if {[llength $list] > 1 && $net ne $rsetNet} {
            lappend trunkNets $net
        }
    }
    set trunks [dict create]
    set x [expr {$left - 0.6}]
    foreach net $trunkNets {
        dict set trunks $net [kit::snap $x]
        set x [expr {$x - 0.8}]
    }
    set leftEdge [kit::snap [expr {$x + 0.55}]]
    set rightEdge [kit::snap [expr {max([lindex [dict get $upper bbox] 2], [lindex [dict get $lower bbox] 2],
        $lastX + 0.6) + 0.5}]]
    set labels [dict create]

    # Tie out to inn2 in each OTA
    foreach instance {ota1 ota2} {
        set net [dict get $pins $instance out]
        set length [kit::hop $instance $net out inn2]
        kit::progress "joined out and inn2 of $instance as $net, [format %.2f $length] um of met3"
    }

    # Bring the free end of Rset to the channel and along it to its trunk
    set last [lindex $contacts end]
    lassign [lindex $last [expr {$count % 2 ? 0 : 1}]] layer x1 y1 x2 y2
    set routes {}
    foreach tap [kit::taps $rsetNet [list met1 $x1 $y1 $x2 $y2]] {
        lassign $tap x y
        lappend routes [list [list via1 $rsetNet $x $y] [list via2 $rsetNet $x $y] \
            [kit::line $rsetNet met3 $x $y $x $yChannel] [kit::line $rsetNet met3 $x $yChannel [dict get $trunks $rsetNet] $yChannel]]
    }
    kit::first $routes "$rsetNet from Rset"

    # Tap the input buses onto the trunks, each from the wire nearest the channel
    dict for {net xTrunk} $trunks {
        set ys {}
        if {$net eq $rsetNet} {
            lappend ys $yChannel
        }
        set list {}
        if {[dict exists $members $net]} {
            set list [dict get $members $net]
        }
        foreach member $list {
            lassign $member instance name
            set wires [lsort -real -index 2 [kit::wires $instance $name]]
            if {$instance eq "ota2"} {
                set wires [lreverse $wires]
            }
            set routes {}
            set reach [lindex [kit::pad via2 met2] 0]
            foreach wire $wires {
                lassign $wire layer x1 y1 x2 y2
                set y [kit::centreY $wire]
                lappend routes [list [list wire $net met2 [expr {$xTrunk - $reach}] $y1 $x1 $y2] [list via2 $net $xTrunk $y]]
            }
            set route [kit::first $routes "$net to $name of $instance"]
            lappend ys [lindex $route end end]
        }
        set trunk [kit::line $net met3 $xTrunk [::tcl::mathfunc::min {*}$ys] $xTrunk [::tcl::mathfunc::max {*}$ys]]
        kit::draw [list $trunk]
        dict set labels $net [list met3 {*}[lrange $trunk 3 4] [lindex $trunk 5] [expr {[lindex $trunk 4] + 0.6}]]
        kit::progress "joined [llength $ys] pins of $net on a trunk at x [format %.2f $xTrunk]"
    }

    # Bring every other input out to the left edge on met2
    dict for {net list} $members {
        if {[dict exists $trunks $net]} continue
        lassign [lindex $list 0] instance name
        dict set labels $net [kit::end [kit::extend $net [kit::wires $instance $name] $leftEdge] $leftEdge]
    }

    # Bring inn1 and the outputs that are ports out to the right edge on met2
    foreach instance {ota1 ota2} {
        foreach name {inn1 out} {
            set net [dict get $pins $instance $name]
            if {$net ni $ports || [dict exists $labels $net]} continue
            dict set labels $net [kit::end [kit::extend $net [kit::wires $instance $name] $rightEdge] $rightEdge]
        }
    }

    # Bring the bias inputs out on met4, right from their risers
    # Met4 passes over the met3 of the hops and of the Rset line.
    foreach instance {ota1 ota2} {
        set net [dict get $pins $instance ibias]
        set routes {}
        foreach tap [kit::taps $net [kit::portOf $instance ibias]] {
            lassign $tap x y
            set route [lmap via {via1 via2 via3} {list $via $net $x $y}]
            lappend route [kit::line $net met4 $x $y [expr {$rightEdge - [kit::half met4_wire]}] $y]
            lappend routes $route
        }
        set route [kit::first $routes "$net to the right edge"]
        dict set labels $net [kit::end [lindex $route end] $rightEdge]
    }
    kit::progress "brought the inputs, the outputs and the bias inputs to the edges"

    # Strap the rings of both OTAs across the channel, vss to the left edge and vdd to the right
    foreach {net ring edge} [list vss nmosRing $leftEdge vdd pmosRing $rightEdge] {
        lassign [lindex [dict get $upperParts $ring terminals ring] 0] layer a1 b1 a2 b2
        lassign [kit::rect ota2 [lindex [dict get $lowerParts $ring terminals ring] 0]] layer c1 d1 c2 d2
        set x [kit::snap [expr {(max($a1, $c1) + min($a2, $c2)) / 2.0}]]
        kit::draw [list [list wire $net met1 [expr {$x - 0.5}] $d1 [expr {$x + 0.5}] $b2]]
        set bar [list wire $net met1 [expr {min($x, $edge)}] [expr {$yChannel - 0.25}] \
            [expr {max($x, $edge)}] [expr {$yChannel + 0.25}]]
        kit::draw [list $bar]
        dict set labels $net [kit::end $bar $edge]
    }
    kit::progress "strapped vdd and vss across the channel"

    # Label the ports on metal in port order
    foreach name $ports {
        if {![dict exists $labels $name]} {
            error "port $name has no pin that the floorplan brings out"
        }
        kit::portLabel $name [dict get $labels $name]
    }

    set instances {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend instances rset_$i
    }
    set segments [dict create count $count l [dict get $rset l] column $column contacts $contacts \
        instances $instances]
    return [kit::result parts [dict create ota1 [kit::placement ota1] ota2 [kit::placement ota2] rset $segments]]
}
