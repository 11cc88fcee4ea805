# vd_diba layout

source [file join [file dirname [file normalize [info script]]] ota.tcl]

namespace eval diba {
    # Placement of each instance as {dy flip}, where a flipped one maps y to dy - y
    variable placements [dict create]

    # vd_diba net of every pin of each instance
    variable pins [dict create]

    # Areas where no via2 can land on met2
    variable blocked {}
}

proc diba::progress {text} {
    puts "vd_diba: $text"
    flush stdout
}

# ---------------------------------------------------------------
# Instances
# ---------------------------------------------------------------

proc diba::y {instance y} {
    lassign [dict get $::diba::placements $instance] dy flip
    return [expr {$flip ? $dy - $y : $dy + $y}]
}

# Map a rectangle {layer x1 y1 x2 y2} of an instance into vd_diba
proc diba::rect {instance rect} {
    lassign $rect layer x1 y1 x2 y2
    set a [y $instance $y1]
    set b [y $instance $y2]
    return [list $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]]
}

proc diba::area {instance extent} {
    return [lrange [rect $instance [list area {*}$extent]] 1 end]
}

proc diba::net {instance net} {
    set pins [dict get $::diba::pins $instance]
    if {[dict exists $pins $net]} {
        return [dict get $pins $net]
    }
    return $instance/$net
}

# Place a cell with its origin at 0 dy, upside down for flip
# getcell takes lambda, so the offset goes through move, which takes um.
proc diba::place {instance cell dy flip} {
    variable placements
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent 0 0
    } else {
        getcell $cell child 0 0 parent 0 0
    }
    identify $instance
    if {$dy != 0} {
        move [expr {$dy > 0 ? "up" : "down"}] [format %.3fum [expr {abs($dy)}]]
    }
    select clear
    dict set placements $instance [list $dy $flip]
}

# Record the shapes of an instance under vd_diba nets and close its rows, stacks and arrays
# Rows, stacks and arrays hold met1 and via1 that the shapes do not
# record, so met1 stays out of them and via2 out of the rows, the arrays
# and the stack pads. Met3 must also keep 1.34 um from a MiM cap (capm.11).
proc diba::adopt {instance result} {
    variable blocked
    foreach shape [dict get $result shapes] {
        lappend ::ota::shapes [list [net $instance [lindex $shape 0]] {*}[rect $instance [lrange $shape 1 end]]]
    }
    set parts [dict get $result parts]
    dict for {name row} [dict get $parts rows] {
        set extent [area $instance [dict get $row bbox]]
        lappend ::ota::keepouts [list met1 {*}$extent]
        lappend blocked $extent
    }
    dict for {name stack} [dict get $parts stacks] {
        lappend ::ota::keepouts [list met1 {*}[area $instance [dict get $stack bbox]]]
        foreach terminal {a b} {
            lassign [lindex [dict get $stack terminals $terminal] 0] layer x1 y1 x2 y2
            lappend blocked [area $instance [list [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] \
                [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]]]
        }
    }
    set arrays [concat [lmap name {cp cn cc cac} {dict get $parts $name}] [dict values [dict get $parts trims]]]
    foreach array $arrays {
        lassign [dict get $array bbox] x1 y1 x2 y2
        lappend ::ota::keepouts [list met1 {*}[area $instance [list $x1 $y1 $x2 $y2]]]
        foreach {layer margin} {met3 1.34 met4 0.5} {
            lappend ::ota::keepouts [list $layer {*}[area $instance [list [expr {$x1 - $margin}] \
                [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]]]
        }
        lappend blocked [area $instance [list [expr {$x1 - 1.34}] [expr {$y1 - 1.34}] \
            [expr {$x2 + 1.34}] [expr {$y2 + 1.34}]]]
    }
}

# List the horizontal met2 wires of a pin of an instance, in vd_diba
proc diba::wires {instance result pin} {
    set wires {}
    foreach shape [dict get $result shapes] {
        lassign $shape net layer x1 y1 x2 y2
        if {$net eq $pin && $layer eq "met2" && abs($y2 - $y1 - 0.3) < 0.001} {
            lappend wires [rect $instance [lrange $shape 1 end]]
        }
    }
    return $wires
}

proc diba::centreY {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# ---------------------------------------------------------------
# Routes
# ---------------------------------------------------------------

# A route is a list of steps {wire net layer x1 y1 x2 y2} or {viaN net x y}

# Plan a line between two points with square ends
# A met3 line is 0.33 um wide like the met3 around a via2, so a line that
# ends on a via2 leaves no notch.
proc diba::line {net layer x1 y1 x2 y2} {
    set half [expr {$layer eq "met3" ? 0.165 : 0.15}]
    return [list wire $net $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
}

# List the metal rectangles of a route as {net layer x1 y1 x2 y2}
proc diba::rects {route} {
    set sizes {
        via1 {met1 0.13 0.16 met2 0.16 0.15}
        via2 {met2 0.185 0.15 met3 0.165 0.165}
        via3 {met3 0.25 0.25 met4 0.25 0.25}
    }
    set rects {}
    foreach step $route {
        set kind [lindex $step 0]
        if {$kind eq "wire"} {
            lappend rects [lrange $step 1 end]
            continue
        }
        lassign $step kind net x y
        foreach {layer dx dy} [dict get $sizes $kind] {
            lappend rects [list $net $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
        }
    }
    return $rects
}

# Tell whether a route keeps its spacing to everything recorded
proc diba::fits {route} {
    foreach rect [rects $route] {
        lassign $rect net layer x1 y1 x2 y2
        if {![dict exists $::ota::checked $layer]} continue
        if {[catch {ota::clear $net $layer $x1 $y1 $x2 $y2 [dict get $::ota::checked $layer]}]} {
            return 0
        }
    }
    return 1
}

proc diba::draw {route} {
    foreach step $route {
        set kind [lindex $step 0]
        if {$kind eq "wire"} {
            ota::wire {*}[lrange $step 1 end]
        } else {
            ota::$kind {*}[lrange $step 1 end]
        }
    }
}

# Draw the first route that fits, or fail with what
proc diba::first {routes what} {
    foreach route $routes {
        if {[fits $route]} {
            draw $route
            return $route
        }
    }
    error "no route fits for $what"
}

# List the via1 centres of the recorded shapes
proc diba::vias {} {
    set vias {}
    foreach shape $::ota::shapes {
        lassign $shape net layer x1 y1 x2 y2
        if {$layer eq "met1" && abs($x2 - $x1 - 0.26) < 0.001 && abs($y2 - $y1 - 0.32) < 0.001} {
            lappend vias [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return $vias
}

# List the points of some wires where a via2 can land
# A point keeps its via2 0.45 um from the centre of every via1 on the
# wire and out of the blocked areas.
proc diba::spots {wires} {
    variable blocked
    set vias [vias]
    set spots {}
    foreach wire $wires {
        lassign $wire layer x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        for {set x [ota::snap [expr {$x1 + 0.2}]]} {$x <= $x2 - 0.185} {set x [ota::snap [expr {$x + 0.05}]]} {
            set free 1
            foreach via $vias {
                if {abs([lindex $via 0] - $x) < 0.45 && abs([lindex $via 1] - $y) < 0.3} {
                    set free 0
                    break
                }
            }
            foreach area $blocked {
                lassign $area c1 d1 c2 d2
                if {$x + 0.185 > $c1 && $x - 0.185 < $c2 && $y + 0.15 > $d1 && $y - 0.15 < $d2} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend spots [list $x $y]
            }
        }
    }
    return $spots
}

# Join two pins of an instance on met3 by the shortest route that fits
# Every pair of via2 spots is tried as an L in both orders, shortest first.
proc diba::hop {instance result net from to} {
    set targets [spots [wires $instance $result $to]]
    set pairs {}
    foreach a [spots [wires $instance $result $from]] {
        lassign $a xa ya
        set best ""
        foreach b $targets {
            lassign $b xb yb
            set cost [expr {abs($xa - $xb) + abs($ya - $yb)}]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $xa $ya $xb $yb]
            }
        }
        if {$best ne ""} {
            lappend pairs $best
        }
    }
    set routes {}
    foreach pair [lrange [lsort -real -index 0 $pairs] 0 200] {
        lassign $pair cost xa ya xb yb
        foreach corner [list [list $xa $yb] [list $xb $ya]] {
            lassign $corner xc yc
            lappend routes [list [list via2 $net $xa $ya] [line $net met3 $xa $ya $xc $yc] \
                [line $net met3 $xc $yc $xb $yb] [list via2 $net $xb $yb]]
        }
    }
    set route [first $routes "$net from $from to $to of $instance"]
    lassign [lindex $route 0] kind net xa ya
    lassign [lindex $route end] kind net xb yb
    return [expr {abs($xa - $xb) + abs($ya - $yb)}]
}

# Find where a via stack fits on a met1 riser, trying every free height
proc diba::taps {net rect} {
    lassign $rect layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set taps {}
    set low [expr {$y1 + 0.3}]
    while {![catch {ota::freeY $net [expr {$x - 0.03}] [expr {$x + 0.03}] $low [expr {$y2 - 0.3}]} y]} {
        lappend taps [list $x $y]
        set low [expr {$y + 0.05}]
    }
    return $taps
}

# Run one of a pin's wires out to an edge on met2 and return the step that reaches it
# A straight run is tried first, then a run with a jog of up to 10 um
# just past the end of the wire, shortest first with the jog counted twice.
proc diba::extend {net wires edge} {
    set runs {}
    foreach wire $wires {
        lassign $wire layer x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$edge < $x1} {
            lassign [list $x1 -1] from direction
        } else {
            lassign [list $x2 1] from direction
        }
        set length [expr {abs($edge - $from)}]
        lappend runs [list $length [list [list wire $net met2 [expr {min($from, $edge)}] $y1 [expr {max($from, $edge)}] $y2]]]
        set xJog [expr {$from + 0.45 * $direction}]
        set xEnd [expr {$edge - 0.15 * $direction}]
        for {set k 1} {$k <= 100} {incr k} {
            foreach sign {1 -1} {
                set yJog [ota::snap [expr {$y + $sign * $k * 0.1}]]
                lappend runs [list [expr {$length + 0.2 * $k}] [list [line $net met2 $from $y $xJog $y] \
                    [line $net met2 $xJog $y $xJog $yJog] [line $net met2 $xJog $yJog $xEnd $yJog]]]
            }
        }
    }
    set routes [lmap run [lsort -real -index 0 $runs] {lindex $run 1}]
    return [lindex [first $routes "$net to the edge at x $edge"] end]
}

# Give the part of a route's wire that lies within 0.6 um of an edge, for a label
proc diba::end {step edge} {
    lassign $step kind net layer x1 y1 x2 y2
    if {abs($edge - $x1) < abs($edge - $x2)} {
        return [list $layer $x1 $y1 [expr {$x1 + 0.6}] $y2]
    }
    return [list $layer [expr {$x2 - 0.6}] $y1 $x2 $y2]
}

# ---------------------------------------------------------------
# Cell
# ---------------------------------------------------------------

proc diba::pin {instance name} {
    return [dict get $::diba::pins $instance $name]
}

proc diba::build {} {
    variable pins
    set buildDir [file join $ota::repo build vd_diba]

    # Read the sizing and check what the floorplan takes for granted
    set path [file join $buildDir vd_diba.json]
    set file [open $path]
    set design [json::json2dict [read $file]]
    close $file
    progress "read $path"
    set instances [dict get $design instances]
    if {[dict get $instances xota1 cell] ne "mi_ota_gm" || [dict get $instances xota2 cell] ne "mi_ota"} {
        error "the floorplan stacks an mi_ota_gm as xota1 over an mi_ota as xota2"
    }
    dict set pins ota1 [dict get $instances xota1 pins]
    dict set pins ota2 [dict get $instances xota2 pins]
    set ports [dict get $design ports]
    foreach instance {ota1 ota2} {
        if {[pin $instance out] ne [pin $instance inn2]} {
            error "$instance has out on [pin $instance out] and inn2 on [pin $instance inn2], but the floorplan ties them"
        }
        foreach name {vdd vss} {
            if {[pin $instance $name] ne $name} {
                error "$instance has $name on [pin $instance $name]"
            }
        }
    }
    set rset [ota::entry $design resistors rset [list a [pin ota1 out] sub vss]]
    set rsetNet [dict get $rset b]

    # Draw the two OTAs as cells
    set lower [ota::draw mi_ota [file join $ota::repo build mi_ota mi_ota.json]]
    set upper [ota::draw mi_ota_gm [file join $buildDir mi_ota_gm.json]]
    ota::finish [file join $buildDir mi_ota_gm.gds]

    # Start vd_diba with all of its own metal checked
    set ota::cell vd_diba
    set ota::shapes {}
    set ota::keepouts {}
    set ota::checked {met1 0.14 met2 0.14 met3 0.3 met4 0.3}
    cellname create vd_diba
    load vd_diba
    select top cell
    edit
    progress "drawing vd_diba"

    # Place OTA1 at the origin
    place ota1 mi_ota_gm 0 0
    adopt ota1 $upper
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
    set span [expr {($count - 1) * ([dict get $rset w] + 0.48)}]
    set inside [ota::snap [expr {max([lindex [dict get $upperParts pmosRing bbox] 2],
        [lindex [dict get $lowerParts pmosRing bbox] 2]) + 1.2}]]
    set outside [ota::snap [expr {max([lindex [dict get $upper bbox] 2], [lindex [dict get $lower bbox] 2]) + 1.2}]]
    set columns [list $outside]
    if {$inside + $span + 1.0 < min([dict get $upperParts xOut], [dict get $lowerParts xOut])} {
        set columns [list $inside $outside]
    }
    set capBottom [::tcl::mathfunc::min {*}[lmap name {cp cn cc cac} {lindex [dict get $upperParts $name bbox] 1}]]
    set xWire ""
    foreach wire [wires ota1 $upper out] {
        lassign $wire layer x1 y1 x2 y2
        if {$y2 < $capBottom - 1.0 && ($xWire eq "" || $x2 > [lindex $xWire 3]
            || ($x2 == [lindex $xWire 3] && $y1 > [lindex $xWire 2]))} {
            set xWire $wire
        }
    }
    set yOut [centreY $xWire]
    set top [ota::snap [expr {$yOut + 0.4}]]
    set column [lindex $columns 0]
    set chain [ota::segments rset $count [dict get $rset l] $column $top]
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
        set channelDy [expr {min($channelDy, $b1 + $d1 - 1.27)}]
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
        && abs([centreY [lrange [extend [pin ota1 out] [list $xWire] [expr {$column + 0.5}]] 2 end]] - $yOut) > 0.001} {
        error "the out wire of OTA1 at y [format %.3f $yOut] cannot run straight out to Rset"
    }
    ota::series $contacts [ota::nodes rset $count [dict get $rset a] [dict get $rset b]] bottom
    lassign [lindex $contacts 0 1] layer x1 y1 x2 y2
    ota::via1 [pin ota1 out] [expr {($x1 + $x2) / 2.0}] $yOut
    progress "hung Rset at x [format %.2f $column], $count segments of [format %.3f [dict get $chain height]] um, from the out wire at y [format %.3f $yOut]"

    # Place OTA2 upside down below the channel, clear of Rset
    # The rows of both OTAs then face the channel, which carries vdd, vss
    # and the Rset line, and the strings of both OTAs stay free of met3.
    set dy [expr {floor($dy * 100.0) / 100.0}]
    place ota2 mi_ota $dy 1
    adopt ota2 $lower
    set channelTop $upperBottom
    set channelBottom [expr {$dy - $lowerBottom}]
    set yChannel [ota::snap [expr {($channelTop + $channelBottom) / 2.0}]]
    progress "placed OTA2 upside down at y [format %.2f $dy], channel [format %.2f [expr {$channelTop - $channelBottom}]] um"

    # Give each net with several pins on the left its own trunk there
    # The inputs inp1 and inp2 of both OTAs end in buses at the left edge
    # of the cells. The trunk of the net that Rset also reaches along the
    # channel comes first, next to the cells, so the channel line crosses
    # no other trunk.
    set left [expr {min([lindex [dict get $upper bbox] 0], [lindex [dict get $lower bbox] 0])}]
    set members [dict create]
    foreach instance {ota1 ota2} {
        foreach name {inp1 inp2} {
            dict lappend members [pin $instance $name] [list $instance $name]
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
        dict set trunks $net [ota::snap $x]
        set x [expr {$x - 0.8}]
    }
    set leftEdge [ota::snap [expr {$x + 0.55}]]
    set rightEdge [ota::snap [expr {max([lindex [dict get $upper bbox] 2], [lindex [dict get $lower bbox] 2],
        $lastX + 0.6) + 0.5}]]
    set labels [dict create]

    # Tie out to inn2 in each OTA
    foreach instance {ota1 ota2} result [list $upper $lower] {
        set net [pin $instance out]
        set length [hop $instance $result $net out inn2]
        progress "joined out and inn2 of $instance as $net, [format %.2f $length] um of met3"
    }

    # Bring the free end of Rset to the channel and along it to its trunk
    set last [lindex $contacts end]
    lassign [lindex $last [expr {$count % 2 ? 0 : 1}]] layer x1 y1 x2 y2
    set routes {}
    foreach tap [taps $rsetNet [list met1 $x1 $y1 $x2 $y2]] {
        lassign $tap x y
        lappend routes [list [list via1 $rsetNet $x $y] [list via2 $rsetNet $x $y] \
            [line $rsetNet met3 $x $y $x $yChannel] [line $rsetNet met3 $x $yChannel [dict get $trunks $rsetNet] $yChannel]]
    }
    first $routes "$rsetNet from Rset"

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
            set result [expr {$instance eq "ota1" ? $upper : $lower}]
            set wires [lsort -real -index 2 [wires $instance $result $name]]
            if {$instance eq "ota2"} {
                set wires [lreverse $wires]
            }
            set routes {}
            foreach wire $wires {
                lassign $wire layer x1 y1 x2 y2
                set y [centreY $wire]
                lappend routes [list [list wire $net met2 [expr {$xTrunk - 0.185}] $y1 $x1 $y2] [list via2 $net $xTrunk $y]]
            }
            set route [first $routes "$net to $name of $instance"]
            lappend ys [lindex $route end end]
        }
        set trunk [line $net met3 $xTrunk [::tcl::mathfunc::min {*}$ys] $xTrunk [::tcl::mathfunc::max {*}$ys]]
        draw [list $trunk]
        dict set labels $net [list met3 {*}[lrange $trunk 3 4] [lindex $trunk 5] [expr {[lindex $trunk 4] + 0.6}]]
        progress "joined [llength $ys] pins of $net on a trunk at x [format %.2f $xTrunk]"
    }

    # Bring every other input out to the left edge on met2
    dict for {net list} $members {
        if {[dict exists $trunks $net]} continue
        lassign [lindex $list 0] instance name
        set result [expr {$instance eq "ota1" ? $upper : $lower}]
        dict set labels $net [end [extend $net [wires $instance $result $name] $leftEdge] $leftEdge]
    }

    # Bring inn1 and the outputs that are ports out to the right edge on met2
    foreach instance {ota1 ota2} result [list $upper $lower] {
        foreach name {inn1 out} {
            set net [pin $instance $name]
            if {$net ni $ports || [dict exists $labels $net]} continue
            dict set labels $net [end [extend $net [wires $instance $result $name] $rightEdge] $rightEdge]
        }
    }

    # Bring the bias inputs out on met4, right from their risers
    # Met4 passes over the met3 of the hops and of the Rset line.
    foreach instance {ota1 ota2} result [list $upper $lower] {
        set net [pin $instance ibias]
        set routes {}
        foreach tap [taps $net [rect $instance [dict get $result ports ibias]]] {
            lassign $tap x y
            set route [lmap via {via1 via2 via3} {list $via $net $x $y}]
            lappend route [line $net met4 $x $y [expr {$rightEdge - 0.15}] $y]
            lappend routes $route
        }
        set route [first $routes "$net to the right edge"]
        dict set labels $net [end [lindex $route end] $rightEdge]
    }
    progress "brought the inputs, the outputs and the bias inputs to the edges"

    # Strap the rings of both OTAs across the channel, vss to the left edge and vdd to the right
    foreach {net ring edge} [list vss nmosRing $leftEdge vdd pmosRing $rightEdge] {
        lassign [lindex [dict get $upperParts $ring terminals ring] 0] layer a1 b1 a2 b2
        lassign [rect ota2 [lindex [dict get $lowerParts $ring terminals ring] 0]] layer c1 d1 c2 d2
        set x [ota::snap [expr {(max($a1, $c1) + min($a2, $c2)) / 2.0}]]
        draw [list [list wire $net met1 [expr {$x - 0.5}] $d1 [expr {$x + 0.5}] $b2]]
        set bar [list wire $net met1 [expr {min($x, $edge)}] [expr {$yChannel - 0.25}] \
            [expr {max($x, $edge)}] [expr {$yChannel + 0.25}]]
        draw [list $bar]
        dict set labels $net [end $bar $edge]
    }
    progress "strapped vdd and vss across the channel"

    # Label the ports on metal in port order
    foreach name $ports {
        if {![dict exists $labels $name]} {
            error "port $name has no pin that the floorplan brings out"
        }
        ota::portLabel $name [dict get $labels $name]
    }
}

if {[catch {
    diba::build
    ota::finish [file join $ota::repo build vd_diba vd_diba.gds]
} message options]} {
    puts stderr "vd_diba: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
