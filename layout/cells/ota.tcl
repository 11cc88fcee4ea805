# OTA layout library

package require json

namespace eval ota {
    variable repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Cell that is being drawn
    variable cell ""

    # Every metal shape that routing must keep apart, as {net layer x1 y1 x2 y2}
    variable shapes {}

    # Layers that wire checks against shapes, with their spacing
    # The rows and rings keep some met1 and met2 to themselves, so a cell
    # checks met3 and met4 only. A cell of instances adds the lower metals
    # and keeps its wires out of the areas in keepouts.
    variable checked {met3 0.3 met4 0.3}

    # Areas closed to a layer, as {layer x1 y1 x2 y2}
    variable keepouts {}
}

source [file join $ota::repo layout primitives primitives.tcl]

# ---------------------------------------------------------------
# Drawing helpers (um)
# ---------------------------------------------------------------

proc ota::progress {text} {
    puts "$::ota::cell: $text"
    flush stdout
}

proc ota::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ota::paintBox {layer x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3fum [snap $value]]
    }
    box values {*}$values
    paint $layer
}

proc ota::magicLayer {layer} {
    return [dict get {met1 metal1 met2 metal2 met3 metal3 met4 metal4} $layer]
}

# Paint a metal rectangle, record it for the track search and give it back
proc ota::wire {net layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    if {[dict exists $::ota::checked $layer]} {
        clear $net $layer $x1 $y1 $x2 $y2 [dict get $::ota::checked $layer]
    }
    paintBox [magicLayer $layer] $x1 $y1 $x2 $y2
    set rect [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
    lappend ::ota::shapes [list $net {*}$rect]
    return $rect
}

# Refuse a rectangle that comes nearer than space to metal of another net
proc ota::clear {net layer x1 y1 x2 y2 space} {
    foreach area $::ota::keepouts {
        lassign $area otherLayer c1 d1 c2 d2
        if {$otherLayer eq $layer && $c1 < $x2 && $x1 < $c2 && $d1 < $y2 && $y1 < $d2} {
            error "$net on $layer at [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] enters a closed area"
        }
    }
    foreach shape $::ota::shapes {
        lassign $shape other otherLayer c1 d1 c2 d2
        if {$otherLayer ne $layer || $other eq $net} continue
        if {$c1 < $x2 + $space - 0.001 && $x1 < $c2 + $space - 0.001
            && $d1 < $y2 + $space - 0.001 && $y1 < $d2 + $space - 0.001} {
            error "$net on $layer at [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] comes within $space um of $other"
        }
    }
}

# Record the shapes of a primitive terminal under a net
proc ota::keep {net rects} {
    foreach rect $rects {
        lappend ::ota::shapes [list $net {*}$rect]
    }
}

proc ota::hwire {net y x1 x2} {
    wire $net met2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc ota::vwire {net x y1 y2} {
    wire $net met1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Drop a via1 with met1 and met2 around it
proc ota::via1 {net x y} {
    wire $net met1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    wire $net met2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    paintBox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via2 with met2 and met3 around it
# The met2 is 0.3 um high to fit a row track and reaches 0.045 um past
# the via along x, which is the direction that via2.4a asks for.
proc ota::via2 {net x y} {
    wire $net met2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    wire $net met3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paintBox via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw met2 lines through a list of points x y ... with square ends, half wide either side
# Every line is first checked for 0.14 um from the recorded met2 of other
# nets, because an OTA cell does not check met2 in wire.
proc ota::path {net points half} {
    set rects {}
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        set rect [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
        clear $net met2 {*}$rect 0.14
        lappend rects $rect
    }
    foreach rect $rects {
        wire $net met2 {*}$rect
    }
}

# Drop a via3 with met3 and met4 around it
# Both pads hold the 0.24 um2 minimum area of met3 and met4 on their own,
# because a via stack may have no wire on either layer.
proc ota::via3 {net x y} {
    wire $net met3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    wire $net met4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paintBox via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc ota::centreX {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc ota::centreY {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Run met2 from a met2 rectangle to a riser at x and end in a via1
proc ota::reach {net rect x {y ""}} {
    lassign $rect layer x1 y1 x2 y2
    if {$y eq ""} {set y [centreY $rect]}
    if {$x > $x2} {
        hwire $net $y $x1 [expr {$x + 0.16}]
    } else {
        hwire $net $y [expr {$x - 0.16}] $x2
    }
    via1 $net $x $y
    return $y
}

# Draw a met1 riser through a list of y values
proc ota::riser {net x ys} {
    set low [::tcl::mathfunc::min {*}$ys]
    set high [::tcl::mathfunc::max {*}$ys]
    vwire $net $x [expr {$low - 0.16}] [expr {$high + 0.16}]
    return [list met1 [expr {$x - 0.13}] [expr {$low - 0.16}] [expr {$x + 0.13}] [expr {$high + 0.16}]]
}

# Reach every rectangle from a riser at x and draw the riser through them all and through ys
proc ota::trunk {net x rects {ys {}}} {
    foreach rect $rects {
        lappend ys [reach $net $rect $x]
    }
    return [riser $net $x $ys]
}

proc ota::terminal {result name} {
    return [dict get $result terminals $name]
}

proc ota::firstOf {result name} {
    return [lindex [dict get $result terminals $name] 0]
}

proc ota::width {bbox} {
    lassign $bbox x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc ota::height {bbox} {
    lassign $bbox x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Give the centre height of the top row of a capacitor array
proc ota::topCentre {result} {
    set ys {}
    foreach entry [dict get $result devices] {
        foreach centre [dict get $entry centres] {
            lappend ys [lindex $centre 1]
        }
    }
    return [::tcl::mathfunc::max {*}$ys]
}

# Find the bottom edge of the lowest units of a capacitor array
proc ota::unitBottom {result side} {
    set ys {}
    foreach entry [dict get $result devices] {
        foreach centre [dict get $entry centres] {
            lappend ys [lindex $centre 1]
        }
    }
    return [expr {[::tcl::mathfunc::min {*}$ys] - $side / 2.0}]
}

# Find the lowest y from low up to high where met2 fits from x1 to x2 clear of all other met2
proc ota::freeY {net x1 x2 low high} {
    set a1 [expr {$x1 - 0.16 - 0.14}]
    set a2 [expr {$x2 + 0.16 + 0.14}]
    for {set y $low} {$y <= $high} {set y [expr {$y + 0.05}]} {
        set b1 [expr {$y - 0.15 - 0.14}]
        set b2 [expr {$y + 0.15 + 0.14}]
        set clear 1
        foreach shape $::ota::shapes {
            lassign $shape other layer c1 d1 c2 d2
            if {$layer ne "met2"} continue
            if {$c1 < $a2 && $a1 < $c2 && $d1 < $b2 && $b1 < $d2} {
                set clear 0
                break
            }
        }
        if {$clear} {return [snap $y]}
    }
    error "no free met2 track for $net between y $low and $high"
}

# List the y spans of the met2 rectangles of some terminals, shifted by dy
proc ota::spans {result names dy} {
    set spans {}
    foreach name $names {
        foreach rect [dict get $result terminals $name] {
            lassign $rect layer x1 y1 x2 y2
            if {$layer eq "met2"} {
                lappend spans [list [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
            }
        }
    }
    return $spans
}

# Tell whether two lists of y spans keep the met2 spacing
proc ota::apart {first second} {
    foreach a $first {
        foreach b $second {
            if {[lindex $a 0] < [lindex $b 1] + 0.14 && [lindex $b 0] < [lindex $a 1] + 0.14} {
                return 0
            }
        }
    }
    return 1
}

# Create a cell and make it the edit cell
proc ota::editCell {name} {
    variable cell
    set cell $name
    cellname create $name
    load $name
    select top cell
    edit
}

# Read a sizing file
proc ota::readSizing {path} {
    set file [open $path]
    set design [json::json2dict [read $file]]
    close $file
    progress "read $path"
    return $design
}

# Draw a primitive in a scratch cell to learn its size
proc ota::measure {command args} {
    variable cell
    cellname create ${cell}_scratch
    load ${cell}_scratch
    select top cell
    edit
    set result [$command {*}$args -origin {0 0}]
    load $cell
    select top cell
    edit
    cellname delete ${cell}_scratch
    return $result
}

# Find the met1 contacts at the bottom and top of a placed kit resistor
# Magic selects no paint inside a subcell from the parent, so the contacts
# are read in the resistor's own cell and moved to where it was placed.
proc ota::segmentContacts {instance} {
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
    load $::ota::cell
    select top cell
    edit
    return $contacts
}

# Draw a kit resistor segment at x y, leave it selected and give its width and height
# Equal segments share one cell, and Magic refuses a cell on an exact copy
# of itself, so two segments must not be drawn at one place.
proc ota::resistor {name l x y} {
    set corner [list [format %.3fum $x] [format %.3fum $y]]
    box values {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name l $l guard 0
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# Place a kit resistor as upright segments from x at the generator's pitch, tops at top
# The result gives the met1 contacts of every segment as {bottom top}, the
# pitch and the size of a segment.
proc ota::segments {prefix count l x top} {
    set contacts {}
    for {set i 1} {$i <= $count} {incr i} {
        lassign [resistor ${prefix}_$i $l 0 0] width height

        # Step the segments at the generator's own pitch for nx resistors
        set pitch [expr {$width + 0.48}]
        set xi [snap [expr {$x + ($i - 1) * $pitch}]]
        move to [format %.3fum [snap [expr {$xi - $width / 2.0}]]] [format %.3fum [expr {$top - $height}]]
        select clear
        lappend contacts [segmentContacts ${prefix}_$i]
    }
    return [dict create contacts $contacts pitch $pitch width $width height $height]
}

# Name the nodes of a resistor string from a to b as the schematic does
proc ota::nodes {prefix count a b} {
    set nodes [list $a]
    for {set i 1} {$i < $count} {incr i} {
        lappend nodes ${prefix}_$i
    }
    return [lappend nodes $b]
}

# Join resistor segments in series at alternate ends, record their contacts and give the joins
# The first two segments are joined at firstJoin (top or bottom), so the
# first node sits at the other end of the first segment. Segments of two
# lengths differ in height, so at the top the lower contact climbs to the
# higher one first.
proc ota::series {contacts nodes firstJoin} {
    set first [expr {$firstJoin eq "top" ? 1 : 0}]
    set i 0
    foreach pair $contacts {
        set end [expr {$i % 2 ? 1 - $first : $first}]
        keep [lindex $nodes [expr {$i + 1}]] [list [lindex $pair $end]]
        keep [lindex $nodes $i] [list [lindex $pair [expr {1 - $end}]]]
        incr i
    }
    set joins {}
    for {set i 1} {$i < [llength $contacts]} {incr i} {
        set net [lindex $nodes $i]
        set end [expr {$i % 2 ? $first : 1 - $first}]
        lassign [lindex $contacts [expr {$i - 1}] $end] layer x1 y1 x2 y2
        lassign [lindex $contacts $i $end] layer a1 b1 a2 b2
        if {$end} {
            if {$y2 < $b2} {
                wire $net met1 $x1 $y1 $x2 $b2
            } elseif {$b2 < $y2} {
                wire $net met1 $a1 $b1 $a2 $y2
            }
            set high [expr {max($y2, $b2)}]
            lappend joins [wire $net met1 $x1 [expr {$high - 0.3}] $a2 $high]
        } else {
            lappend joins [wire $net met1 $x1 $y1 $a2 [expr {$y1 + 0.3}]]
        }
    }
    return $joins
}

# Read an entry of the sizing and check the nets that the floorplan routes
proc ota::entry {design group name nets} {
    set entry [dict get $design $group $name]
    dict for {key net} $nets {
        if {[dict get $entry $key] ne $net} {
            error "$group $name has $key on [dict get $entry $key], but the floorplan routes it to $net"
        }
    }
    return $entry
}

proc ota::same {first second keys} {
    foreach key $keys {
        if {[dict get $first $key] != [dict get $second $key]} {
            return 0
        }
    }
    return 1
}

# Name a net on metal
proc ota::netLabel {name rect} {
    lassign $rect layer x1 y1 x2 y2
    paintBox [magicLayer $layer] $x1 $y1 $x2 $y2
    label $name c [magicLayer $layer]
}

proc ota::portLabel {name rect} {
    netLabel $name $rect
    port make
}

# ---------------------------------------------------------------
# Cell
# ---------------------------------------------------------------

# Draw an OTA from its sizing into the edit cell
# Capacitors beyond those of mi_ota are trims on a gate, drawn beside the
# array of that gate by ota::trims. The result gives the cell's bbox, its
# ports, its recorded shapes and the primitives, for a cell above to route
# to.
proc ota::build {path} {
    variable shapes
    variable checked
    variable keepouts
    set shapes {}
    set checked {met3 0.3 met4 0.3}
    set keepouts {}

    # Read the sizing
    set design [readSizing $path]

    set mb [entry $design devices mb {d ibias g ibias s vss b vss}]
    set mt [entry $design devices mt {d tail g ibias s vss b vss}]
    set m6 [entry $design devices m6 {d out g ng s vss b vss}]
    set m1 [entry $design devices m1 {d n1 g gp s tail b vss}]
    set m2 [entry $design devices m2 {d nd g gn s tail b vss}]
    set m3 [entry $design devices m3 {d n1 g nd s vdd b vdd}]
    set m4 [entry $design devices m4 {d nd g nd s vdd b vdd}]
    set m5 [entry $design devices m5 {d out g n1 s vdd b vdd}]
    foreach {first second} [list $mb $mt $m1 $m2 $m4 $m3] {
        if {![same $first $second {w l}]} {
            error "devices that share a row must have the same w and l"
        }
    }
    set extra [lsearch -all -inline -not -regexp [dict keys [dict get $design devices]] {^m[1-6bt]$}]
    if {$extra ne ""} {
        error "the floorplan has no place for devices $extra"
    }
    if {[dict get $m1 m] != [dict get $m2 m]} {
        error "m1 and m2 must have the same finger count"
    }
    set stacks [dict create]
    foreach {name a b} {rp1 inp1 gp rp2 inp2 gp rn1 inn1 gn rn2 inn2 gn rab ibias ng} {
        dict set stacks $name [entry $design stacks $name [list a $a b $b]]
    }
    foreach name {rp2 rn1 rn2} {
        if {![same [dict get $stacks rp1] [dict get $stacks $name] {pairs w l}]} {
            error "the input stacks must all have the same size"
        }
    }
    set caps [dict create]
    foreach {name top bottom} {cp1 gp inp1 cp2 gp inp2 cn1 gn inn1 cn2 gn inn2 cc nz out cac n1 ng} {
        dict set caps $name [entry $design capacitors $name [list top $top bottom $bottom]]
    }
    foreach name {cp2 cn1 cn2} {
        if {![same [dict get $caps cp1] [dict get $caps $name] {side m}]} {
            error "the input capacitors must all have the same side and unit count"
        }
    }
    foreach name {cc cac} {
        if {[dict get $caps $name m] != 1} {
            error "capacitor $name must be a single unit"
        }
    }
    set rz [entry $design resistors rz {a n1 b nz sub vss}]

    # Measure the blocks
    set stack [dict get $stacks rp1]
    set stackArgs [list -pairs [dict get $stack pairs] -rows [dict get $stack pairs] \
        -w [dict get $stack w] -l [dict get $stack l]]
    set rab [dict get $stacks rab]
    set rabArgs [list -pairs [dict get $rab pairs] -rows [dict get $rab pairs] \
        -w [dict get $rab w] -l [dict get $rab l]]
    set stackSize [measure ladder::pseudo_res {*}$stackArgs]
    set stackBox [dict get $stackSize bbox]
    set rabSize [measure ladder::pseudo_res {*}$rabArgs]
    set rabBox [dict get $rabSize bbox]
    set stackW [width $stackBox]
    set stackH [height $stackBox]
    set rabW [width $rabBox]
    set rabH [height $rabBox]

    set unitCount [dict get $caps cp1 m]
    set side [dict get $caps cp1 side]
    set cpSize [measure ladder::cap_array -units [list cp1 $unitCount cp2 $unitCount] -w $side]
    set ccSize [measure ladder::cap_array -units {cc 1} -w [dict get $caps cc side]]
    set cacSize [measure ladder::cap_array -units {cac 1} -w [dict get $caps cac side]]

    set rowOptions [dict create \
        n1 [list ladder::mirror -type nfet -w [dict get $mb w] -l [dict get $mb l] \
            -devices [list mb [dict get $mb m] mt [dict get $mt m]]] \
        n2 [list ladder::cc_pair -type nfet -w [dict get $m1 w] -l [dict get $m1 l] \
            -fingers [dict get $m1 m] -pattern abba] \
        n3 [list ladder::mirror -type nfet -w [dict get $m6 w] -l [dict get $m6 l] \
            -devices [list m6 [dict get $m6 m]]] \
        p1 [list ladder::mirror -type pfet -w [dict get $m4 w] -l [dict get $m4 l] \
            -devices [list m4 [dict get $m4 m] m3 [dict get $m3 m]]] \
        p2 [list ladder::mirror -type pfet -w [dict get $m5 w] -l [dict get $m5 l] \
            -devices [list m5 [dict get $m5 m]]]]
    set rowSizes [dict create]
    set rowBoxes [dict create]
    dict for {name options} $rowOptions {
        dict set rowSizes $name [measure {*}$options]
        dict set rowBoxes $name [dict get $rowSizes $name bbox]
    }
    progress "measured the blocks, stack [format %.3f $stackW] x [format %.3f $stackH] um"

    # Set the columns
    # The left column holds rp2 under rp1, the right column rn2 under rn1
    # with rab below. The gap between them carries the risers n1, ng and gn
    # and the two bottom-plate buses of the cn array.
    set ringGap 1.27
    set pitch 0.46
    set ringMargin 0.74
    set xLeft 0.0

    # Keep the cp and cn buses just outside the ring of their column
    # A cac wider than the room beside cp overhangs the column gap, which
    # then widens to keep the cn array 1.2 um away.
    set busRight [lindex [firstOf $cpSize bottom.cp1] 3]
    set cpX [snap [expr {$xLeft + 0.18 - 0.14 - $busRight}]]
    set cgW [width [dict get $cpSize bbox]]
    set cacX [snap [expr {$cpX + $cgW + 1.2}]]
    set cacW [width [dict get $cacSize bbox]]
    set xRight [snap [expr {max($xLeft + $stackW - 0.18 + 0.14 + 0.13 + 2.02,
        $cacX + $cacW + 1.2 - 0.18 + 0.14 + $busRight)}]]
    set cnX [snap [expr {$xRight + 0.18 - 0.14 - $busRight}]]
    set ccX [snap [expr {$cnX + $cgW + 1.2}]]
    foreach {name x x1} [list cac $cacX $xLeft cc $ccX $xRight] {
        if {$x < $x1 + 1.5 || $x > $x1 + $stackW - 1.65} {
            error "the bottom-plate stub of $name would land outside the middle of its stack"
        }
    }
    set xGn [expr {$xRight - 1.10}]
    set xNg [expr {$xGn - $pitch}]
    set xN1 [expr {$xNg - $pitch}]
    set yRow2 0.0
    set yRow1 [snap [expr {$stackH + $ringGap}]]
    set yRab [snap [expr {-$ringGap - $rabH}]]

    # Draw the stacks
    set placed [dict create]
    foreach {name x y} [list rp2 $xLeft $yRow2 rp1 $xLeft $yRow1 rn2 $xRight $yRow2 rn1 $xRight $yRow1] {
        dict set placed $name [ladder::pseudo_res {*}$stackArgs -origin [list $x $y]]
    }
    dict set placed rab [ladder::pseudo_res {*}$rabArgs -origin [list $xRight $yRab]]
    dict for {name result} $placed {
        set stack [dict get $stacks $name]
        keep [dict get $stack a] [terminal $result a]
        keep [dict get $stack b] [terminal $result b]
        keep ${name}_[dict get $stack pairs] [terminal $result mid]
    }
    progress "drew the pseudo-resistors rp1 rp2 rn1 rn2 rab"

    # Draw the capacitors over the stacks
    # Every array has its lowest units capBase above the lower stacks. The
    # lowest capBase is taken where no bottom-plate track or top pad shares
    # a height with a stack pad, because the wires from both run side by
    # side into the left channels, and where the met1 bus stub of cc and
    # cac lies inside the ring of a lower stack.
    set padSpans [concat [spans $stackSize {a b} $yRow2] [spans $stackSize {a b} $yRow1]]
    set cgCorner [unitBottom $cpSize $side]
    set ccCorner [unitBottom $ccSize [dict get $caps cc side]]
    set cacCorner [unitBottom $cacSize [dict get $caps cac side]]
    set inside [list [expr {$yRow2 + 0.52 + 0.14}] [expr {$yRow2 + $stackH - 0.52 - 0.14}]]
    set capBase ""
    for {set base 2.0} {$base < $stackH} {set base [expr {$base + 0.05}]} {
        set fits [apart $padSpans [spans $cpSize {bottom.cp1 bottom.cp2 top} [expr {$base - $cgCorner}]]]
        foreach {size name corner} [list $ccSize cc $ccCorner $cacSize cac $cacCorner] {
            set dy [expr {$base - $corner}]
            lassign [firstOf $size bottom.$name] layer x1 y1 x2 y2
            if {$y1 + $dy < [lindex $inside 0] || $y2 + $dy > [lindex $inside 1]
                || ![apart $padSpans [spans $size [list bottom.$name top] $dy]]} {
                set fits 0
            }
        }
        if {$fits} {
            set capBase [snap $base]
            break
        }
    }
    if {$capBase eq ""} {
        error "no height over the stacks keeps the capacitor tracks clear of the stack pads"
    }
    set cgY [snap [expr {$capBase - $cgCorner}]]
    set cp [ladder::cap_array -units [list cp1 $unitCount cp2 $unitCount] -w $side -origin [list $cpX $cgY]]
    set cn [ladder::cap_array -units [list cn1 $unitCount cn2 $unitCount] -w $side -origin [list $cnX $cgY]]
    set y [snap [expr {$capBase - $cacCorner}]]
    set cac [ladder::cap_array -units {cac 1} -w [dict get $caps cac side] -origin [list $cacX $y]]
    set y [snap [expr {$capBase - $ccCorner}]]
    set cc [ladder::cap_array -units {cc 1} -w [dict get $caps cc side] -origin [list $ccX $y]]
    foreach {result names} [list $cp {cp1 cp2} $cn {cn1 cn2} $cac cac $cc cc] {
        keep [dict get $caps [lindex $names 0] top] [terminal $result top]
        foreach name $names {
            keep [dict get $caps $name bottom] [terminal $result bottom.$name]
        }
    }
    progress "drew the capacitor arrays $capBase um above the stacks, unit pitch [dict get $cp pitch] um"

    # Draw the NMOS rows right-aligned against their riser group
    set xRisers [dict create n1 $xN1 ng $xNg gn $xGn]
    set x $xN1
    foreach net {ibias outA ndA} {
        set x [expr {$x - $pitch}]
        dict set xRisers $net $x
    }
    set nmosRight [snap [expr {[dict get $xRisers ndA] - 0.13 - 0.14 - $ringMargin}]]

    # Stack the rows downwards, lowering each until its tracks clear the rab pads
    # The wires from the rab pads run left across the riser group on met2,
    # so the gn, n1 and ng tracks that reach the same group must not share
    # a height with them.
    set crossing {n3 gate n2 {gate.b drain.a} n1 {}}
    set rabSpans [spans $rabSize {a b} $yRab]
    set rows [dict create]
    set drops {}
    set top [snap [expr {$yRow2 - 0.3 - $ringMargin}]]
    foreach name {n3 n2 n1} {
        set size [dict get $rowSizes $name]
        set box [dict get $size bbox]
        set y ""
        for {set dy 0.0} {$dy < 2.0} {set dy [expr {$dy + 0.05}]} {
            set base [snap [expr {$top - $dy - [height $box]}]]
            if {[apart $rabSpans [spans $size [dict get $crossing $name] $base]]} {
                set y $base
                lappend drops $name [format %.2f $dy]
                break
            }
        }
        if {$y eq ""} {
            error "no height of the $name row keeps its tracks clear of the rab pads"
        }
        dict set rows $name [{*}[dict get $rowOptions $name] \
            -origin [list [snap [expr {$nmosRight - [width $box]}]] $y]]
        set top [expr {$y - 0.3}]
    }
    set nmosRing [ladder::guard_ring -type ptap \
        -box [ladder::Union [lmap name {n1 n2 n3} {dict get $rows $name bbox}]]]
    keep vss [terminal $nmosRing ring]

    # Draw the PMOS rows left-aligned against their riser group, below rab
    set x [expr {$xGn + $pitch}]
    foreach net {n1B ndB outB} {
        dict set xRisers $net $x
        set x [expr {$x + $pitch}]
    }
    set pmosLeft [snap [expr {[dict get $xRisers outB] + 0.13 + 0.14 + 0.18 + $ringMargin}]]
    set y [snap [expr {$yRab - $ringGap - 0.18 - $ringMargin}]]
    foreach name {p1 p2} {
        set y [snap [expr {$y - [height [dict get $rowBoxes $name]]}]]
        dict set rows $name [{*}[dict get $rowOptions $name] -origin [list $pmosLeft $y]]
        set y [expr {$y - 0.3}]
    }
    set pmosRing [ladder::guard_ring -type ntap \
        -box [ladder::Union [lmap name {p1 p2} {dict get $rows $name bbox}]]]
    keep vdd [terminal $pmosRing ring]

    # Record the row tracks with their nets
    set trackNets {
        n1 {gate ibias source vss drain.mb ibias drain.mt tail}
        n2 {gate.a gp gate.b gn source tail drain.a n1 drain.b nd}
        n3 {gate ng source vss drain.m6 out}
        p1 {gate nd source vdd drain.m4 nd drain.m3 n1}
        p2 {gate n1 source vdd drain.m5 out}
    }
    dict for {name nets} $trackNets {
        dict for {track net} $nets {
            keep $net [terminal [dict get $rows $name] $track]
        }
    }
    progress "drew the NMOS and PMOS rows in their guard rings, NMOS rows lowered by [join $drops] um"

    # Place the rz segments upright right of the out riser, their tops level with the cc top pad
    # The segments alternate their joins between top and bottom, so n1
    # enters the first one at the bottom from the p2 gate track and nz
    # leaves the last one at the top, or at the bottom for an even count.
    set xOut [snap [expr {max($xRight + $rabW - 0.18, [lindex [dict get $pmosRing bbox] 2] - 0.18,
        [lindex [dict get $cc bbox] 2]) + 0.14 + 0.13}]]
    set xRz [snap [expr {$xOut + 1.0}]]
    set nzY [centreY [lindex [terminal $cc top] 1]]
    set rzTop [snap [expr {$nzY + 0.4}]]
    set segmentCount [dict get $rz segments]
    set chain [segments rz $segmentCount [dict get $rz l] $xRz $rzTop]
    set segments [dict get $chain contacts]
    set segmentPitch [dict get $chain pitch]
    set rzW [dict get $chain width]
    set rzH [dict get $chain height]
    set rzBottom [expr {$rzTop - $rzH}]
    series $segments [nodes rz $segmentCount [dict get $rz a] [dict get $rz b]] top
    progress "placed rz, $segmentCount segments of [format %.3f $rzW] x [format %.3f $rzH] um from the kit's generator"

    # ---------------------------------------------------------------
    # Routing
    # ---------------------------------------------------------------

    set n1Row [dict get $rows n1]
    set n2Row [dict get $rows n2]
    set n3Row [dict get $rows n3]
    set p1Row [dict get $rows p1]
    set p2Row [dict get $rows p2]
    set ys [dict create]

    # Tie the row sources to their rings
    set xVss [centreX [lindex [terminal $nmosRing ring] 2]]
    foreach row [list $n1Row $n3Row] {
        reach vss [firstOf $row source] $xVss
    }
    set xVdd [centreX [lindex [terminal $pmosRing ring] 2]]
    foreach row [list $p1Row $p2Row] {
        reach vdd [firstOf $row source] $xVdd
    }

    # Join the stack inputs to the bottom-plate buses
    foreach {stack cap array} [list rp1 cp1 $cp rp2 cp2 $cp rn1 cn1 $cn rn2 cn2 $cn] {
        set bus [firstOf $array bottom.$cap]
        set net [dict get $caps $cap bottom]
        set y [reach $net [firstOf [dict get $placed $stack] a] [centreX $bus]]
        riser $net [centreX $bus] [list [lindex $bus 2] [lindex $bus 4] $y]
    }

    # Route gp down the left side to the pair gate
    set xGp [expr {min([centreX [firstOf $cp bottom.cp2]] - $pitch,
        [lindex [dict get $nmosRing bbox] 0] - 0.14 - 0.13)}]
    set xTail [expr {$xGp - $pitch}]
    trunk gp $xGp [list [firstOf [dict get $placed rp1] b] [firstOf [dict get $placed rp2] b] \
        [lindex [terminal $cp top] 1] [firstOf $n2Row gate.a]]

    # Route tail on the left side
    trunk tail $xTail [list [firstOf $n1Row drain.mt] [firstOf $n2Row source]]

    # Route gn down the column gap
    trunk gn $xGn [list [firstOf [dict get $placed rn1] b] [firstOf [dict get $placed rn2] b] \
        [lindex [terminal $cn top] 1] [firstOf $n2Row gate.b]]

    # Route ng from cac and rab to the m6 gate
    trunk ng $xNg [list [lindex [terminal $cac bottom.cac] 1] [firstOf [dict get $placed rab] b] \
        [firstOf $n3Row gate]]

    # Route ibias from rab to the bias diode
    set xIbias [dict get $xRisers ibias]
    set ibiasRiser [trunk ibias $xIbias [list [firstOf [dict get $placed rab] a] [firstOf $n1Row gate] \
        [firstOf $n1Row drain.mb]]]

    # Bring out, nz and n1 to the right of the stacks
    set outRightYs [list [reach out [lindex [terminal $cc bottom.cc] 1] $xOut] \
        [reach out [firstOf $p2Row drain.m5] $xOut]]
    set outRiser [riser out $xOut $outRightYs]
    set y [reach n1 [firstOf $p2Row gate] $xRz]
    vwire n1 $xRz [expr {$y - 0.16}] [expr {$rzBottom + 0.6}]

    # Bring nz from the cc top pad to the free end of the last segment
    # An even count leaves that end at the bottom, and nz then drops to it
    # on a met1 riser right of the segments.
    lassign [lindex $segments end] bottom top
    set xLast [centreX $bottom]
    if {$segmentCount % 2} {
        reach nz [lindex [terminal $cc top] 1] $xLast $nzY
    } else {
        set xNz [snap [expr {$xLast + $segmentPitch}]]
        reach nz [lindex [terminal $cc top] 1] $xNz $nzY
        lassign $bottom layer x1 y1 x2 y2
        vwire nz $xNz $y1 [expr {$nzY + 0.16}]
        wire nz met1 $x1 $y1 [expr {$xNz + 0.13}] [expr {$y1 + 0.3}]
    }

    # Connect the rows to their risers in the gap
    dict lappend ys n1 [reach n1 [lindex [terminal $cac top] 1] $xN1]
    dict lappend ys n1 [reach n1 [firstOf $n2Row drain.a] $xN1]
    dict lappend ys ndA [reach nd [firstOf $n2Row drain.b] [dict get $xRisers ndA]]
    dict lappend ys outA [reach out [firstOf $n3Row drain.m6] [dict get $xRisers outA]]
    dict lappend ys n1B [reach n1 [firstOf $p1Row drain.m3] [dict get $xRisers n1B]]
    dict lappend ys n1B [reach n1 [firstOf $p2Row gate] [dict get $xRisers n1B]]
    dict lappend ys ndB [reach nd [firstOf $p1Row gate] [dict get $xRisers ndB]]
    dict lappend ys ndB [reach nd [firstOf $p1Row drain.m4] [dict get $xRisers ndB]]
    dict lappend ys outB [reach out [firstOf $p2Row drain.m5] [dict get $xRisers outB]]

    # Join each NMOS riser to its PMOS twin where met2 is free
    set low [lindex [dict get $nmosRing bbox] 1]
    set high [lindex [dict get $nmosRing bbox] 3]
    foreach {net first second} {n1 n1 n1B nd ndA ndB out outA outB} {
        set x1 [dict get $xRisers $first]
        set x2 [dict get $xRisers $second]
        set y [freeY $net $x1 $x2 $low $high]
        hwire $net $y [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]
        via1 $net $x1 $y
        via1 $net $x2 $y
        dict lappend ys $first $y
        dict lappend ys $second $y
    }
    riser n1 $xN1 [dict get $ys n1]
    foreach {key net} {ndA nd outA out n1B n1 ndB nd outB out} {
        riser $net [dict get $xRisers $key] [dict get $ys $key]
    }
    set trims [trims $design [dict create gp $cp gn $cn] [dict create gp [dict get $cac bbox] gn [dict get $cc bbox]] \
        $placed [lindex [terminal $nmosRing ring] 1]]
    progress "routed the cell"

    # ---------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------

    # Label the ports on metal
    set labels [dict create inp1 [firstOf $cp bottom.cp1] inp2 [firstOf $cp bottom.cp2] \
        inn1 [firstOf $cn bottom.cn1] inn2 [firstOf $cn bottom.cn2] out $outRiser]
    dict set labels ibias $ibiasRiser
    dict set labels vdd [lindex [terminal $pmosRing ring] 2]
    dict set labels vss [lindex [terminal $nmosRing ring] 2]
    dict for {name rect} $labels {
        portLabel $name $rect
    }

    return [dict create bbox [cellBox] ports $labels shapes $shapes \
        parts [dict create stacks $placed cp $cp cn $cn cc $cc cac $cac trims $trims rows $rows \
            nmosRing $nmosRing pmosRing $pmosRing xOut $xOut]]
}

# Draw the trims of each gate as one array right of the array of that gate
# A trim runs from gp or gn to an input of the same gate or to vss. Both
# arrays sit at one height and are strapped alike to the spines of their
# gates, so that gp and gn keep equal wiring. Every name leaves the lowest
# row on its own met2 riser left of the array, which rises from the input's
# track in the top row channel of the gate's array or drops to the NMOS
# ring for vss. The names are ordered by the height of that track, vss
# last, so that the risers nest without crossing.
proc ota::trims {design hosts below stacks ring} {
    set capacitors [dict get $design capacitors]

    # Group the trims by gate with the height of the track they rise from
    set groups [dict create]
    dict for {name cap} $capacitors {
        if {$name in {cp1 cp2 cn1 cn2 cc cac}} continue
        set top [dict get $cap top]
        set bottom [dict get $cap bottom]
        set track ""
        if {[dict exists $hosts $top]} {
            set track [hostTrack $capacitors [dict get $hosts $top] $bottom]
        }
        if {$track eq "" && ($bottom ne "vss" || ![dict exists $hosts $top])} {
            error "capacitor $name from $top to $bottom has no place in the floorplan, which takes trims from gp or gn to an input of the same gate or to vss"
        }
        dict lappend groups $top [list [expr {$track eq "" ? -1e9 : [centreY $track]}] $name]
    }

    # Measure one array per gate
    set trims [dict create]
    dict for {top group} $groups {
        set names [lmap pair [lsort -real -decreasing -index 0 $group] {lindex $pair 1}]
        set side [dict get $capacitors [lindex $names 0] side]
        set units {}
        foreach name $names {
            if {[dict get $capacitors $name side] != $side} {
                error "the trims of $top must share one side, but $name has [dict get $capacitors $name side] um against $side um"
            }
            lappend units $name [dict get $capacitors $name m]
        }
        set size [measure ladder::cap_array -units $units -w $side]
        lassign [dict get $size bbox] a1 b1
        set base [unitBottom $size $side]
        set buses {}
        foreach name $names {
            lassign [firstOf $size bottom.$name] layer x1 y1 x2 y2
            lappend buses [list [expr {$x1 - $a1}] [expr {$y1 - $base}] [expr {$x2 - $a1}] [expr {$y2 - $base}]]
        }
        dict set trims $top [dict create names $names side $side units $units \
            width [width [dict get $size bbox]] lift [expr {$base - $b1}] buses $buses]
    }

    # Find the lowest unit height that clears the row below on both sides
    set unitY -1e9
    dict for {top trim} $trims {
        set host [dict get $hosts $top]
        set rowBottom [expr {[topCentre $host] - [dict get [lindex [dict get $host devices] 0] w] / 2.0}]
        set unitY [expr {max($unitY, $rowBottom, [lindex [dict get $below $top] 3] + 1.2 + [dict get $trim lift])}]
    }

    # Raise both until every met1 bus keeps 0.14 um from the rings of the stacks below
    set rings {}
    dict for {name stack} $stacks {
        lappend rings {*}[lsearch -all -inline -index 0 [terminal $stack mid] met1]
    }
    for {set step 0} {$step < 200} {incr step} {
        set clear 1
        dict for {top trim} $trims {
            set x [expr {[lindex [dict get $hosts $top bbox] 2] + 1.2}]
            foreach bus [dict get $trim buses] {
                lassign $bus a1 b1 a2 b2
                foreach rect $rings {
                    lassign $rect layer c1 d1 c2 d2
                    if {$c1 < $x + $a2 + 0.14 && $x + $a1 < $c2 + 0.14
                        && $d1 < $unitY + $b2 + 0.14 && $unitY + $b1 < $d2 + 0.14} {
                        set clear 0
                    }
                }
            }
        }
        if {$clear} break
        set unitY [expr {$unitY + 0.05}]
    }
    if {!$clear} {
        error "no height beside the arrays keeps the trim buses off the stack rings"
    }

    set arrays [dict create]
    dict for {top trim} $trims {
        set host [dict get $hosts $top]
        set names [dict get $trim names]
        set side [dict get $trim side]
        set x [snap [expr {[lindex [dict get $host bbox] 2] + 1.2}]]
        set y [snap [expr {$unitY - [dict get $trim lift]}]]

        # Keep the array over the stacks of its column
        set right [expr {$x + [dict get $trim width]}]
        dict for {stackName stack} $stacks {
            lassign [dict get $stack bbox] s1 t1 s2 t2
            if {$s1 < $x && $x < $s2 && $right > $s2} {
                error "the trims of $top reach x [format %.3f $right], past the end of $stackName at [format %.3f $s2]"
            }
        }
        set array [ladder::cap_array -units [dict get $trim units] -w $side -origin [list $x $y]]
        dict set arrays $top $array
        keep $top [terminal $array top]
        foreach name $names {
            keep [dict get $capacitors $name bottom] [terminal $array bottom.$name]
        }

        # Strap the lowest left unit to the spine of the gate's array on met4
        set hostTop [topCentre $host]
        set spineX [centreX [firstOf $host top]]
        set centres {}
        foreach entry [dict get $array devices] {
            lappend centres {*}[dict get $entry centres]
        }
        lassign [lindex [lsort -real -index 1 [lsort -real -index 0 $centres]] 0] ux uy
        wire $top met4 [expr {$spineX - 0.4}] [expr {min($hostTop, $uy - 0.5)}] \
            [expr {$spineX + 0.4}] [expr {max($hostTop, $uy + 0.5)}]
        wire $top met4 [expr {$spineX - 0.4}] [expr {$uy - 0.5}] \
            [expr {$ux - $side / 2.0 + 0.495}] [expr {$uy + 0.5}]

        # Join the bottom track of the lowest row to its net on a met2 riser left of the array
        set count [llength $names]
        set k 0
        foreach name $names {
            set bottom [dict get $capacitors $name bottom]
            set tracks [lsort -real -index 2 [lsearch -all -inline -index 0 [terminal $array bottom.$name] met2]]
            lassign [lindex $tracks 0] layer t1 b1 t2 b2
            set ty [expr {($b1 + $b2) / 2.0}]
            set xv [snap [expr {$x - 0.45 - 0.46 * ($count - 1 - $k)}]]
            if {$bottom eq "vss"} {
                lassign $ring layer r1 s1 r2 s2
                if {$xv < $r1 + 0.3 || $xv > $r2 - 0.3} {
                    error "the NMOS ring is not below the vss trim $name at x [format %.3f $xv]"
                }
                path vss [list [expr {$t1 + 0.2}] $ty $xv $ty $xv [expr {($s1 + $s2) / 2.0}]] 0.15
                via1 vss $xv [expr {($s1 + $s2) / 2.0}]
            } else {
                lassign [hostTrack $capacitors $host $bottom] layer h1 d1 h2 d2
                set hy [expr {($d1 + $d2) / 2.0}]
                path $bottom [list [expr {$h2 - 0.2}] $hy $xv $hy $xv $ty [expr {$t1 + 0.2}] $ty] 0.15
            }
            incr k
        }
        progress "drew the trims [join $names] on $top, [llength $centres] of [format %.2f $side] um at x [format %.3f $x]"
    }
    return $arrays
}

# Find the highest met2 track of a net in the array of a gate, or nothing
proc ota::hostTrack {capacitors host net} {
    foreach key [dict keys [dict get $host terminals]] {
        if {![string match bottom.* $key]} continue
        set name [string range $key 7 end]
        if {[dict get $capacitors $name bottom] eq $net} {
            set tracks [lsearch -all -inline -index 0 [terminal $host $key] met2]
            return [lindex [lsort -real -index 2 $tracks] end]
        }
    }
    return ""
}

# Give the bbox of the edit cell in um
proc ota::cellBox {} {
    select top cell
    set box [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $box
}

# Write the edit cell to GDS and report its size
proc ota::finish {path} {
    select top cell
    gds write $path
    progress "wrote $path"
    lassign [cellBox] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    progress "cell [format %.2f $w] x [format %.2f $h] um, [format %.0f [expr {$w * $h}]] um2"
    refresh
}

# Give every kit cell fresh tiles for the next GDS write of the session
# Magic 8.3 drops URPM (79/20) from a kit resistor cell that an earlier
# gds write of the same session has written, and the resistor then
# extracts as generic poly. Moving the cell's paint out and back avoids
# it, and leaves the cell as it was.
proc ota::refresh {} {
    set current [cellname list self]
    foreach name [cellname list allcells] {
        if {[cellname list property $name gencell] eq ""} continue
        load $name
        select top cell
        edit
        select area
        move right 10
        move left 10
        select clear
    }
    load $current
    select top cell
    edit
}

# Draw a cell from its sizing as the edit cell
proc ota::draw {name path} {
    editCell $name
    return [build $path]
}
