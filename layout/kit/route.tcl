# Layout kit placement and route planner

namespace eval kit {
    # Planner search
    # A via2 keeps viaDistance from the centre of every via1 on its wire. A
    # jog leaves its wire jogOffset past the end and runs at most jogSteps
    # of jogStep away from it. A hop tries at most hopPairs pairs of spots.
    variable search [dict create step 0.05 viaDistance 0.45 jogOffset 0.45 jogStep 0.1 jogSteps 100 \
        hopPairs 200]
}

# ---------------------------------------------------------------
# Instances
# ---------------------------------------------------------------

# Place a built cell at dx dy, upside down for flip, and map its pins to nets of the edit cell
# A flipped instance maps y to dy - y. getcell takes lambda, so the offset
# goes through move, which takes um.
proc kit::place {instance cell dx dy flip pins} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent 0 0
    } else {
        getcell $cell child 0 0 parent 0 0
    }
    identify $instance
    if {$dx != 0} {
        move [expr {$dx > 0 ? "right" : "left"}] [format %.3fum [expr {abs($dx)}]]
    }
    if {$dy != 0} {
        move [expr {$dy > 0 ? "up" : "down"}] [format %.3fum [expr {abs($dy)}]]
    }
    select clear
    dict set ::kit::placements($::kit::cell) $instance \
        [dict create cell $cell dx $dx dy $dy flip $flip pins $pins]
}

proc kit::placement {instance} {
    return [dict get $::kit::placements($::kit::cell) $instance]
}

# Give the result of the cell of an instance
proc kit::child {instance} {
    return [dict get $::kit::built([dict get [placement $instance] cell]) result]
}

# Map a rectangle {layer x1 y1 x2 y2} of an instance into the edit cell
proc kit::rect {instance rect} {
    set placement [placement $instance]
    set dx [dict get $placement dx]
    set dy [dict get $placement dy]
    set flip [dict get $placement flip]
    lassign $rect layer x1 y1 x2 y2
    set a [expr {$flip ? $dy - $y1 : $dy + $y1}]
    set b [expr {$flip ? $dy - $y2 : $dy + $y2}]
    if {$dx != 0} {
        set x1 [expr {$dx + $x1}]
        set x2 [expr {$dx + $x2}]
    }
    return [list $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]]
}

# Give the net of the edit cell on a pin of an instance, or a net of the instance's own
proc kit::net {instance net} {
    set pins [dict get [placement $instance] pins]
    if {[dict exists $pins $net]} {
        return [dict get $pins $net]
    }
    return $instance/$net
}

# Give a port of an instance in the edit cell
proc kit::portOf {instance name} {
    return [rect $instance [dict get [child $instance] ports $name]]
}

# Record the shapes and keepouts of an instance in the edit cell
proc kit::adopt {instance} {
    set result [child $instance]
    foreach shape [dict get $result shapes] {
        lassign $shape kind net
        record $kind [net $instance $net] [rect $instance [lrange $shape 2 end]]
    }
    foreach area [dict get $result keepouts] {
        lappend ::kit::keepouts($::kit::cell) [rect $instance $area]
    }
}

# List the met2 tracks of a pin of an instance in the edit cell
# A track is a wire or terminal of the pin on met2 that is exactly as high
# as a met2 wire.
proc kit::wires {instance pin} {
    set height [rule met2_wire]
    set wires {}
    foreach shape [dict get [child $instance] shapes] {
        lassign $shape kind net layer x1 y1 x2 y2
        if {$net eq $pin && $layer eq "met2" && $kind in {wire terminal} && abs($y2 - $y1 - $height) < 0.001} {
            lappend wires [rect $instance [lrange $shape 2 end]]
        }
    }
    return $wires
}

# ---------------------------------------------------------------
# Routes
# ---------------------------------------------------------------

# A route is a list of steps {wire net layer x1 y1 x2 y2} or {viaN net x y}

# Plan a line of a layer's wire width between two points with square ends
proc kit::line {net layer x1 y1 x2 y2} {
    set half [half ${layer}_wire]
    return [list wire $net $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
}

# List the metal rectangles of a route as {net layer x1 y1 x2 y2}
proc kit::rects {route} {
    set rects {}
    foreach step $route {
        set kind [lindex $step 0]
        if {$kind eq "wire"} {
            lappend rects [lrange $step 1 end]
            continue
        }
        lassign $step kind net x y
        foreach layer [dict keys [dict remove [rule $kind] cut]] {
            lassign [pad $kind $layer] dx dy
            lappend rects [list $net $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
        }
    }
    return $rects
}

# Tell whether a route keeps its spacing to everything recorded
proc kit::fits {route} {
    set checked $::kit::checked($::kit::cell)
    foreach rect [rects $route] {
        lassign $rect net layer x1 y1 x2 y2
        if {![dict exists $checked $layer]} continue
        if {[catch {clear $net $layer $x1 $y1 $x2 $y2 [dict get $checked $layer]}]} {
            return 0
        }
    }
    return 1
}

proc kit::draw {route} {
    foreach step $route {
        set kind [lindex $step 0]
        if {$kind eq "wire"} {
            wire {*}[lrange $step 1 end]
        } else {
            via {*}$step
        }
    }
}

# Draw the first route that fits, or fail with what
proc kit::first {routes what} {
    foreach route $routes {
        if {[fits $route]} {
            draw $route
            return $route
        }
    }
    error "no route fits for $what"
}

# List the centres of the recorded via1
proc kit::vias {} {
    set vias {}
    foreach shape $::kit::shapes($::kit::cell) {
        lassign $shape kind net layer x1 y1 x2 y2
        if {$kind eq "via1" && $layer eq "met1"} {
            lappend vias [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return $vias
}

# List the points of some met2 wires where a via2 can land
# A point keeps its via2 off the via1 on the wire and out of the areas
# closed to via2.
proc kit::spots {wires} {
    variable search
    set distance [dict get $search viaDistance]
    set step [dict get $search step]
    lassign [pad via2 met2] dx dy
    set closed {}
    foreach area $::kit::keepouts($::kit::cell) {
        if {[lindex $area 0] eq "via2"} {
            lappend closed [lrange $area 1 end]
        }
    }
    set vias [vias]
    set spots {}
    foreach wire $wires {
        lassign $wire layer x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        for {set x [snap [expr {$x1 + 0.2}]]} {$x <= $x2 - $dx} {set x [snap [expr {$x + $step}]]} {
            set free 1
            foreach via $vias {
                if {abs([lindex $via 0] - $x) < $distance && abs([lindex $via 1] - $y) < 0.3} {
                    set free 0
                    break
                }
            }
            foreach area $closed {
                lassign $area c1 d1 c2 d2
                if {$x + $dx > $c1 && $x - $dx < $c2 && $y + $dy > $d1 && $y - $dy < $d2} {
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

# Join two pins of an instance on met3 by the shortest route that fits, and give its length
# Every pair of via2 spots is tried as an L in both orders, shortest first.
proc kit::hop {instance net from to} {
    set targets [spots [wires $instance $to]]
    set pairs {}
    foreach a [spots [wires $instance $from]] {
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
    foreach pair [lrange [lsort -real -index 0 $pairs] 0 [dict get $::kit::search hopPairs]] {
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
proc kit::taps {net rect} {
    set step [dict get $::kit::search step]
    lassign $rect layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set taps {}
    set low [expr {$y1 + 0.3}]
    while {![catch {freeY $net [expr {$x - 0.03}] [expr {$x + 0.03}] $low [expr {$y2 - 0.3}]} y]} {
        lappend taps [list $x $y]
        set low [expr {$y + $step}]
    }
    return $taps
}

# Run one of a pin's wires out to an edge on met2 and return the step that reaches it
# A straight run is tried first, then a run with a jog just past the end
# of the wire, shortest first with the jog counted twice.
proc kit::extend {net wires edge} {
    variable search
    set jogStep [dict get $search jogStep]
    set half [half met2_wire]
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
        set xJog [expr {$from + [dict get $search jogOffset] * $direction}]
        set xEnd [expr {$edge - $half * $direction}]
        for {set k 1} {$k <= [dict get $search jogSteps]} {incr k} {
            foreach sign {1 -1} {
                set yJog [snap [expr {$y + $sign * $k * $jogStep}]]
                lappend runs [list [expr {$length + 2 * $jogStep * $k}] [list [line $net met2 $from $y $xJog $y] \
                    [line $net met2 $xJog $y $xJog $yJog] [line $net met2 $xJog $yJog $xEnd $yJog]]]
            }
        }
    }
    set routes [lmap run [lsort -real -index 0 $runs] {lindex $run 1}]
    return [lindex [first $routes "$net to the edge at x $edge"] end]
}

# Give the part of a route's wire that lies within 0.6 um of an edge, for a label
proc kit::end {step edge} {
    lassign $step kind net layer x1 y1 x2 y2
    if {abs($edge - $x1) < abs($edge - $x2)} {
        return [list $layer $x1 $y1 [expr {$x1 + 0.6}] $y2]
    }
    return [list $layer [expr {$x2 - 0.6}] $y1 $x2 $y2]
}
